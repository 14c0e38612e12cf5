# core.gds is drawn by layout/core.py; doc/core_layout.png is committed, the GDS never is

KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

build/core/core.gds build/core/core_noclamp.gds &: layout/core.py cells/output_leg.spice cells/gate_driver.spice \
		cells/comparator.spice
	# the kit's PCell library writes its via code to a fixed file in /tmp, so two drawings at once
	# corrupt each other: they take turns
	$(KLAYOUT_ENV) flock /tmp/sg13g2_pycell.lock $(KLAYOUT) -zz -r layout/core.py

doc/core_layout.png: build/core/core.gds layout/core_png.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/core_png.py

.PHONY: core core-png
core: build/extracted/core_fingers.spice
	signoff run signoff/core.toml
	signoff sim signoff/backphasedriver.toml cal eff --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j $(JOBS) --out run/core

core-png: doc/core_layout.png
