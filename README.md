# backphasedriver

Filterless bridge-tied class-D earpiece driver IP for a handset's audio codec, on IHP SG13G2
(VDD 2.7 to 3.6 V, -20 to 85 C). Phase-shift self-oscillating (PSSO) modulation near 300 kHz: each
polarity is an integrator, a comparator, a break-before-make gate driver, an sg13_hv output leg and
one feedback pole, and a coupling resistor pulls the two polarities into frequency and phase, so the
idle output is three-level. A 4-bit cap_cmim bank in each feedback pole is set at start-up by the
IP's own SystemVerilog logic (rtl/cal_ctrl.sv), which counts 19.2 MHz clock cycles over four
switching periods and searches the bank from its MSB while both polarities are held in phase and
the inputs are muted. The core (comparator, gate driver and output leg of one polarity) is drawn
(layout/core.py) and every whole-driver bench runs it extracted, in both polarities.

```
            P polarity (N is the same, fed from INP, driving OUTN)
 INN --Rin--+--X--[integrator]--VINT--[comparator]--CMP--[gate driver]--GP/GN--[leg]--OUTP--0.5R--+
            |   Cint (X to VINT)      VCM ref        (break-before-make)     VDD/VSS           |   32R
            +--RfbB--F--RfbA-----------------------------------------------------------OUTP   |  100uH
                     |  Cfb + 4-bit bank to VSS (CODE_H[3:0])                                   |
                     +--Rk/2--K--Rk/2-- F of the N polarity; HOLD_H adds Rh in parallel         +-- OUTN
 SENSE = CMP of P, down-shifted to VDDD (CMP of N carries an equal dummy load)
   --> cal_ctrl (SystemVerilog, 19.2 MHz) --> CODE[3:0], HOLD, DONE, FAULT
 HOLD_H also switches both Rin from the input pins to VCM while calibration runs.
```

![core layout](doc/core_layout.png)

The picture is made by layout/core_png.py from the GDS that layout/core.py draws.

## Results

Every figure below names its run. Runs were made on 2026-12-23 unless a date is given, on this landing's circuits, with
the core extracted (C only, fingers merged) in both polarities, at one thread a run on 8 cores.
"signoff run" is `signoff run signoff/backphasedriver.toml -j 8` followed by `signoff run
signoff/core.toml` (05:07 to 06:04), which runs the same rows as CI; "signoff sim" runs name their
bench and corners.

| Corner | code chosen | cal time, us | trimmed fsw, kHz | idle, mA | efficiency at M = 0.5, % | vmax cal / eff, V | dead time rise / fall, ns |
|---|---|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 6 | 139.74 | 296.11 | 0.542 | 91.94 | 3.49 / 4.71 | 4.28 / 3.93 |
| slow_cold (ss, 2.7 V, -20 C) | 3 | 139.06 | 294.95 | 0.515 | 91.08 | 2.89 / 4.06 | 5.44 / 4.93 |
| slow_hot (ss, 2.7 V, 85 C) | 1 | 129.84 | 290.18 | 0.515 | 90.04 | 2.87 / 4.10 | 7.01 / 6.90 |
| fast_cold (ff, 3.6 V, -20 C) | 13 | 126.61 | 295.48 | 0.561 | 92.82 | 3.80 / 4.95 | 3.17 / 2.59 |
| limit | | <= 150 | 276 to 324 (284 to 314 aimed) | <= 1.0 (tt) | >= 80 | VDD + 0.8 | 2 to 8 |

The table and this paragraph come from the signoff run; the clean-clone CI runs of commits bfaae16 and 2e03444 (2026-12-23) gave the same figures to the last printed digit (doc/results/signoff_values.csv). All four cal runs end locked in phase (start_lock), with the idle window opening 50 us
after DONE. cal_tone at tt chooses code 6, the idle run's code, in 138.33 us. The integrator's phase
margin is 60.65 to 71.55 deg over the four corners. vmax in eff stays beyond VDD + 0.8 V at every
corner (device_voltage on the pending list).

Mismatch at slow_cold, 30 fixed seeds at the typical code 6 (`signoff sim
signoff/backphasedriver.toml mc --corner slow_cold --samples 30`, 5 ns step cap): all 30 samples
lock, with a gap of at most 0.0063 %, a phase of at most 4.92 % (sample 25, against the 5 % of the
lock test) and an offset of at most 10.85 mV (limits 0.5 % and 20 mV), at 271.27 to 282.15 kHz.
In the signoff run, at the 10 ns cap it then had, sample 9 stopped with 'timestep too small' on
node ibias at 118.5 us and the other 29 locked (design notes); CI runs mc at 5 ns.

Each sample in the clean-clone CI run of 2026-12-23 (commit bfaae16), which gave the same figures:

| Sample | fsw, kHz | phase, % | offset, mV | Sample | fsw, kHz | phase, % | offset, mV | Sample | fsw, kHz | phase, % | offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 276.32 | 0.77 | 10.85 | 11 | 276.09 | 1.20 | 6.22 | 21 | 273.20 | 0.16 | 6.55 |
| 2 | 276.41 | 0.81 | 3.51 | 12 | 279.11 | 2.09 | 4.19 | 22 | 275.10 | 0.24 | 7.92 |
| 3 | 271.27 | 0.11 | 4.57 | 13 | 274.83 | 0.62 | 9.41 | 23 | 273.12 | 0.33 | 0.68 |
| 4 | 276.93 | 0.80 | 0.15 | 14 | 277.71 | 1.62 | 2.63 | 24 | 273.01 | 0.42 | 2.03 |
| 5 | 275.25 | 0.20 | 7.29 | 15 | 275.84 | 0.69 | 2.23 | 25 | 282.15 | 4.92 | 7.77 |
| 6 | 273.59 | 0.22 | 4.59 | 16 | 277.85 | 2.53 | 7.97 | 26 | 276.66 | 1.86 | 2.08 |
| 7 | 275.06 | 0.74 | 3.90 | 17 | 276.10 | 0.45 | 1.76 | 27 | 278.27 | 3.25 | 5.89 |
| 8 | 276.17 | 1.18 | 2.23 | 18 | 278.70 | 1.79 | 1.04 | 28 | 277.20 | 1.13 | 1.61 |
| 9 | 279.06 | 3.89 | 5.75 | 19 | 276.54 | 1.57 | 3.00 | 29 | 277.90 | 0.38 | 0.38 |
| 10 | 274.27 | 2.31 | 0.08 | 20 | 273.52 | 1.16 | 1.76 | 30 | 276.93 | 1.36 | 2.96 |

cal over six mismatch samples at slow_cold (`signoff sim signoff/backphasedriver.toml cal --corner
slow_cold --samples 6`): every sample chose code 3, as the nominal run did, in 138.23 to 139.79 us,
with trimmed fsw 291.71 to 297.55 kHz, all locked; the differential DC under HOLD (hold_dc_mv) is
0.82, 17.6, 23.1, 36.2, 53.9 and 22.8 mV for samples 4, 2, 3, 5, 1 and 6, from F_P - F_N of 0.05 to
3.35 mV.

The crossings (tests/crossings.toml, outside CI; `signoff sim tests/crossings.toml cal` and `mc` at
each): calibration holds the trimmed fsw inside the aimed 284 to 314 kHz at every one.

| Crossing | code chosen | cal time, us | trimmed fsw, kHz | idle, mA | vmax cal, V | untrimmed fsw at code 6, kHz |
|---|---|---|---|---|---|---|
| slow_cold_high (ss, 3.6 V, -20 C, wcs passives) | 2 | 126.61 | 296.20 | 0.548 | 3.80 | 267.97 |
| fast_hot_low (ff, 2.7 V, 85 C, bcs passives) | 11 | 128.02 | 297.57 | 0.526 | 2.86 | 329.97 |
| slow_hot_bcs (ss, 2.7 V, 85 C, bcs passives) | 11 | 129.27 | 292.39 | 0.518 | 2.87 | 324.24 |
| fast_cold_wcs (ff, 3.6 V, -20 C, wcs passives) | 2 | 139.79 | 298.44 | 0.559 | 3.80 | 269.88 |

The anti-phase start (antiphase: a 300 kHz drive in anti-phase from 12 to 45 us, then idle, judged
on edges after 140 us of a 200 us run; `signoff sim ... antiphase` at each corner) locks at every
corner: phase 0.036, 0.074, 0.213 and 0.025 % and gap 0.00004, 0.0002, 0.0033 and 0.00003 % at tt,
slow_cold, slow_hot and fast_cold, at 296.37, 274.37, 256.19 and 340.14 kHz.

The loop delay td and its parts, in ns (block benches on the schematic: `signoff sim ...
comparator_delay core_delay integrator_ac --schematic` at each corner and crossing; the comparator
at the idle ramp of 0.2 V/us, the driver and leg hard-switched, the integrator's excess phase at
300 kHz as time), and the untrimmed fsw at the typical code 6 (mc with no mismatch, 170 us at a
10 ns step cap, edges after 120 us, extracted core; `signoff sim ... mc --samples 0` at each).

| Corner | comparator | driver and leg | integrator | td | untrimmed fsw at code 6, kHz |
|---|---|---|---|---|---|
| tt | 25.58 | 3.48 | 2.67 | 31.72 | 296.42 |
| slow_cold | 21.57 | 4.30 | 2.66 | 28.53 | 274.40 |
| slow_hot | 22.90 | 5.64 | 3.43 | 31.97 | 256.12 |
| fast_cold | 27.04 | 2.52 | 2.11 | 31.67 | 340.21 |
| slow_cold_high | 26.06 | 3.24 | 2.62 | 31.91 | 267.97 |
| fast_hot_low | 23.64 | 4.44 | 2.77 | 30.85 | 329.97 |
| slow_hot_bcs | 22.90 | 5.31 | 2.88 | 31.09 | 324.24 |
| fast_cold_wcs | 27.04 | 2.65 | 2.52 | 32.21 | 269.88 |

slow_hot td / fast_cold td is 1.01. The drawn comparator is slower than its schematic: 26.6 / 25.6
ns at tt, 24.9 / 23.3 at slow_hot, 27.5 / 26.7 at fast_cold (rise / fall, extracted core, a scratch
bench of VINT to CMP and OUT run on 2026-12-22 and not kept), against 23.7 / 23.3 ns on the
schematic at tt. At the crossings the extracted core's dead time is 2.77 to 6.86 ns (`signoff sim
tests/crossings.toml core_deadtime`) and the integrator's phase margin 57.11 to 72.23 deg
(integrator_ac there).

The model of errors and noise (model bench, `signoff sim signoff/backphasedriver.toml model` at
each corner, 2026-12-23): the block benches at the corner (schematic integrator and passives,
extracted core, schematic leg), the model at the typical code 6, and one settled idle transistor
run of the whole driver at the same code (140 us at a 20 ns step cap, edges after 95 us). Noise is
a .noise estimate.

| Corner | THD at 1 kHz, -6 dBFS, % | A-weighted noise, uV | fsw model / transistors, kHz | model error, % | lock range, % of fsw |
|---|---|---|---|---|---|
| tt | 0.00382 | 37.60 | 293.79 / 296.27 | 0.84 | 1.45 |
| slow_cold | 0.00525 | 35.57 | 272.21 / 273.54 | 0.49 | 2.47 |
| slow_hot | 0.00726 | 43.49 | 253.44 / 255.36 | 0.75 | 3.66 |
| fast_cold | 0.00240 | 32.57 | 336.54 / 340.10 | 1.05 | 1.46 |
| limit | <= 0.05 (0.01 stretch) | <= 30 (stretch) | | <= 5 | |

THD meets the 0.01 % stretch at every corner. The noise stretch row is missed at every corner
(pending list): at tt the integrator gives 24.2 uV, Rin 18.2, RfbB 19.3, Rk/2 9.1 and RfbA 6.4 uV.
The lock range is the largest free-running fsw difference between the polarities that the
coupling holds within the 5 % phase test (one polarity's Cfb detuned in the model). `make
model-sweep` gives the model's fsw against code and THD against level at every corner
(doc/results/model_sweep.csv).

The calibration logic (logic bench): the testbench passes 709 checks and the reset test 6, with no
unknown output. With no switching the watchdog ends the search 53.4 us after reset release at
code 15 with DONE and FAULT. Its stock OpenROAD flow on sg13g2_stdcell (flow bench, 2.5 min):
720 cells, 0 violations, worst setup slack 40.95 ns and worst hold slack 0.197 ns over the slow and
fast Liberty corners with a 5 % derate. At tt the whole driver with the new logic calibrates as
before (`signoff sim ... cal --corner tt`, 2026-12-23: code 6, 139.74 us, 296.11 kHz, 0.542 mA).

Efficiency against static modulation index (`make eff-sweep`, 2026-12-23; doc/results/eff_sweep.log):
62.4, 86.7, 90.5 and 91.9 % at tt for 0.1, 0.25, 0.375 and 0.5, and 58.6, 84.2, 88.4, 90.0 and
90.8 % at slow_hot for 0.1 to 0.625. The runs at tt for 0.625 and 0.75 stopped with 'timestep too
small' on outp, and at 0.75 and 0.9 on slow_hot and 0.9 at tt the loop stops switching: these put
two to three times full scale across the bridge as DC (design notes).

Planted faults (each a patch under tests/faults that signoff applies to a copy): the integrator's
Miller capacitor at a quarter of its area (integrator_pm: 22.4 deg at tt, 17.2 deg at fast_cold; the
model's GBW input reads 92 MHz against 54.5), the dead-time capacitor dropped from the gate driver
and the layout (dead_time: 1.57 ns at fast_cold), via cuts of 0.16 um in the core's layout (DRC),
and a watchdog that never fires (logic_bench: 27 failures).

Run time: the clean-clone `bash .ci/run` of commit bfaae16 (2026-12-23, empty HOME) passed in
76.7 min of wall time and 545 CPU-minutes on 8 cores, against the 30 min aimed at (run_budget on the
pending list). Both configurations signed off: SIGNOFF PASS for backphasedriver (15 of 15 spec
items, both faults caught) and for core (DRC, LVS, extraction, dead time, both faults caught). It
reproduced every cal, mc, eff and model figure above. The spec check took 4493 s, of which mc's
30 samples take most, in four waves of eight; the cal_tone run came last and ran alone for about
15 min. The landing before took 48.9 min and 359 CPU-minutes without the model, logic and flow
benches.

## Commands

| Command | What it runs |
|---|---|
| `make` | the Python venv (requirements.txt), the d_cosim build of cal_ctrl, the core's GDS, its extraction and the merged extracted netlist |
| `make typ` | the cal bench at typical: the whole driver with its logic; leaves run/typ.raw |
| `make corners` | cal and eff at every corner |
| `make mc VDD=2.7` | the 30 fixed-seed mismatch samples at the corner of that supply (2.7 V: slow_cold) |
| `make blocks` | the block benches at every corner, on the schematics |
| `make eff-sweep` | eff at tt and slow_hot against static modulation index (INDICES=0.1,0.25,...) |
| `make model-sweep` | the model's idle fsw against code and THD against level at every corner, into doc/results/model_sweep.csv |
| `make plots` | the datasheet's curves (doc/*.png) from the figures committed in doc/results |
| `make flow` | cal_ctrl through the stock OpenROAD flow on sg13g2_stdcell, routed, printing violations and the worst slack |
| `make core` | draws the core, runs signoff/core.toml (DRC, LVS, extraction, dead time) and reruns cal and eff with the extracted core |
| `make test` | unit tests, the cal_ctrl testbench, `signoff run` on each configuration in signoff/, and the pending list (what CI runs) |
| `.venv/bin/python -m backphasedriver.model --index 0.5 --tone 1000` | THD of a 1 kHz tone at -6 dBFS and the A-weighted output noise (a .noise estimate), from the model at tt (`--params` names another corner's file, `--fsw` and `--lock` give idle fsw and the lock range) |
| `.venv/bin/python -m backphasedriver.fsw run/typ.raw --settle-us 50` | switching frequency, duty cycle, gap and phase, offset, supply current and the leg's peak voltage, from edge times after DONE plus 50 us (efficiency only where the load carries a signal) |
| `signoff sim signoff/backphasedriver.toml BENCH --corner C` | one bench at one corner |
| `signoff sim tests/crossings.toml BENCH --corner C` | one bench at a one-change corner or a crossing (outside CI) |

## Tools it needs

ngspice 45 (with XSPICE d_cosim and Icarus's ivlng), Icarus Verilog, Yosys (read_slang),
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, KLayout
with the IHP SG13G2 kit in $PDK_ROOT, Python 3 with venv (numpy, scipy, spicelib, matplotlib,
pytest from PyPI), and `signoff`, the project's sign-off command, which also runs Magic and netgen
for the core's extraction and LVS. Only the last line of `signoff run`, SIGNOFF PASS, is a
sign-off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints.
