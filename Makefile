# backphasedriver: build, simulate and sign off.
#   make            Python venv and the d_cosim build of the calibration logic
#   make typ        the whole driver with its logic at typical (cal bench); leaves run/typ.raw
#   make corners    cal and eff at every corner
#   make mc VDD=2.7 the 30 fixed-seed mismatch samples at the corner of that supply (2.7: slow_cold)
#   make blocks     the block benches (loop-delay parts, dead time, Ron, integrator) at every corner
#   make test       unit tests, the logic testbench, signoff run, and the pending list
SHELL := /bin/bash
PY := .venv/bin/python
SIM := $(PY) -m backphasedriver.sim
FSW := $(PY) -m backphasedriver.fsw
CORNERS := tt slow_cold slow_hot fast_cold
JOBS ?= $(shell nproc)
VDD ?= 2.7
MC_CORNER := $(if $(filter 2.7,$(VDD)),slow_cold,$(if $(filter 3.3,$(VDD)),tt,$(if $(filter 3.6,$(VDD)),fast_cold,unknown)))
SAMPLES ?= 30
BLOCKS := integrator_ac comparator_delay core_delay leg_ron bias_dc level_shift

.PHONY: all venv typ corners mc blocks test clean
all: venv build/cal_ctrl/cal_ctrl.vvp

venv: .venv/stamp
.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

include rtl/cal_ctrl.mk

typ: all
	$(SIM) benches/cal.sp --corner tt --out run/typ
	cp run/typ/cal.raw run/typ.raw
	$(FSW) run/typ.raw --after-us 20

corners: all
	printf '%s\n' $(foreach c,$(CORNERS),cal:$(c) eff:$(c)) | xargs -P $(JOBS) -I{} bash -c \
	  'b={}; b=$${b%%:*}; c={}; c=$${c#*:}; $(SIM) benches/$$b.sp --corner $$c --out run/$$b-$$c > run/$$b-$$c.txt 2>&1 || echo "$$b at $$c: ngspice failed" >> run/$$b-$$c.txt'
	@for c in $(CORNERS); do for b in cal eff; do echo "== $$b $$c"; cat run/$$b-$$c.txt; $(FSW) run/$$b-$$c/$$b.raw --after-us 20 || true; done; done

mc: all
	@test "$(MC_CORNER)" != unknown || { echo "VDD=$(VDD) names no corner (2.7, 3.3 or 3.6)"; exit 1; }
	mkdir -p run
	seq 1 $(SAMPLES) | xargs -P $(JOBS) -I{} bash -c \
	  '$(SIM) benches/mc.sp --corner $(MC_CORNER) --seed {} --out run/mc-$(MC_CORNER)-s{} > run/mc-$(MC_CORNER)-s{}.txt 2>&1 || true'
	@for s in $$(seq 1 $(SAMPLES)); do echo "== sample $$s"; $(FSW) run/mc-$(MC_CORNER)-s$$s/mc.raw --after-us 20 || echo "sample $$s: no raw file"; done

blocks: all
	mkdir -p run
	printf '%s\n' $(foreach b,$(BLOCKS),$(foreach c,$(CORNERS),$(b):$(c))) | xargs -P $(JOBS) -I{} bash -c \
	  'b={}; b=$${b%%:*}; c={}; c=$${c#*:}; $(SIM) benches/$$b.sp --corner $$c --out run/blk-$$b-$$c > run/blk-$$b-$$c.txt 2>&1 || true'
	@for b in $(BLOCKS); do for c in $(CORNERS); do echo "== $$b $$c"; cat run/blk-$$b-$$c.txt; done; done

test: all
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory test-cal_ctrl
	signoff run signoff/backphasedriver.toml
	@echo "== signoff/pending: every figure not met yet and every part not built yet"
	@cat signoff/pending

clean:
	rm -rf build run spec
