# backphasedriver

Filterless bridge-tied class-D earpiece driver IP on IHP SG13G2 (2.7 to 3.6 V, -20 to 85 C) with
phase-shift self-oscillating modulation near 300 kHz, calibrated at start-up by its own
SystemVerilog logic (rtl/cal_ctrl.sv). Work in progress: first cuts of the blocks exist; no
transistor-level run of the whole driver has been made yet, so there is no table of results.
Every unmet row and every part not built yet is listed in signoff/pending.

Commands: `make` (venv, d_cosim build), `make typ`, `make corners`, `make mc VDD=2.7`, `make blocks`,
`make test` (unit tests, logic testbench, `signoff run signoff/backphasedriver.toml`, pending list).

Tools: ngspice 45, Icarus Verilog, Yosys, Python 3 with venv, the IHP SG13G2 kit in $PDK_ROOT, and
`signoff`, the project's sign-off command: only its last line SIGNOFF PASS is a sign-off.
