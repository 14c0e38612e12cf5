# backphasedriver: build, simulate and sign off.
#   make            Python venv and the d_cosim build of the calibration logic
#   make typ        the whole driver with its logic at typical (cal bench); leaves run/typ.raw
#   make corners    cal and eff at every corner
#   make mc VDD=2.7 the fixed-seed mismatch samples at the corner of that supply (2.7: slow_cold)
#   make blocks     the block benches at every corner, on the schematics
#   make eff-sweep  efficiency against modulation index at tt and slow_hot
#   make model-sweep  the model's fsw against code and THD against level at every corner
#   make plots      the datasheet's curves from the committed figures in doc/results
#   make flow       cal_ctrl through the stock OpenROAD flow, routed, with its violations and slack
#   make core       the core's layout, its DRC, LVS and extraction, and the core's own sign-off
#   make test       unit tests, the logic testbench, signoff run on every configuration, pending list
SHELL := /bin/bash
PY := .venv/bin/python
FSW := $(PY) -m backphasedriver.fsw
CONFIG := signoff/backphasedriver.toml
SIM := signoff sim $(CONFIG)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,slow_cold,slow_hot,fast_cold
JOBS ?= $(shell nproc)
VDD ?= 2.7
MC_CORNER := $(if $(filter 2.7,$(VDD)),slow_cold,$(if $(filter 3.3,$(VDD)),tt,$(if $(filter 3.6,$(VDD)),fast_cold,unknown)))
SAMPLES ?= 30
INDICES ?= 0.1,0.25,0.5,0.75,0.9
BLOCKS := integrator_ac comparator_delay core_delay leg_ron bias_dc level_shift

.PHONY: all venv typ corners mc blocks eff-sweep model-sweep plots flow test clean
all: venv build/cal_ctrl/cal_ctrl.vvp build/extracted/core_fingers.spice

venv: .venv/stamp
.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

include rtl/cal_ctrl.mk
include layout/core.mk

# signoff extract hands back a configured extracted view instead of extracting, so it runs on
# a copy of the configuration without one
build/extracted/core.spice: build/core/core.gds signoff/core.toml $(wildcard cells/*.spice)
	mkdir -p build/extracted
	sed '/^extracted = /d' signoff/core.toml > build/extracted/core_magic.toml
	signoff extract build/extracted/core_magic.toml core

build/extracted/core_fingers.spice: build/extracted/core.spice backphasedriver/fingers.py | venv
	$(PY) -m backphasedriver.fingers $< $@

typ: all
	$(SIM) cal --corner tt --out run/typ
	cp run/typ/spec/cal/tt/cal.raw run/typ.raw

corners: all
	$(SIM) cal eff --corner $(CORNERS) --samples 0 -j $(JOBS) --out run/corners

mc: all
	@test "$(MC_CORNER)" != unknown || { echo "VDD=$(VDD) names no corner (2.7, 3.3 or 3.6)"; exit 1; }
	$(SIM) mc --corner $(MC_CORNER) --samples $(SAMPLES) -j $(JOBS) --out run/mc-$(MC_CORNER)

blocks: all
	$(SIM) $(BLOCKS) --corner $(CORNERS) --samples 0 --schematic -j $(JOBS) --out run/blocks

eff-sweep: all
	$(SIM) eff --corner tt,slow_hot --at index=$(INDICES) --samples 0 -j $(JOBS) --out run/eff-sweep

model-sweep: venv
	$(PY) -m backphasedriver.plots sweep

plots: venv
	$(PY) -m backphasedriver.plots plots

flow:
	flow/run.sh

test: all
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory test-cal_ctrl
	for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done
	@echo "== signoff/pending: every figure not met yet and every part not built yet"
	@cat signoff/pending

clean:
	rm -rf build run spec
