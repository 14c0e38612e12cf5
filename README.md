# backphasedriver

Filterless bridge-tied class-D earpiece driver IP for a handset's audio codec, on IHP SG13G2
(VDD 2.7 to 3.6 V, -20 to 85 C). Phase-shift self-oscillating (PSSO) modulation near 300 kHz: each
polarity is an integrator, a comparator, a break-before-make gate driver, an sg13_hv output leg and
one feedback pole, and a coupling resistor pulls the two polarities into frequency and phase, so the
idle output is three-level. A 4-bit cap_cmim bank in each feedback pole is set at start-up by the
IP's own SystemVerilog logic (rtl/cal_ctrl.sv), which counts 19.2 MHz clock cycles over pairs of
switching periods and searches the bank from its MSB while both polarities are held in phase and
the inputs are muted. The core (comparator, gate driver and output leg of one polarity) is drawn
(layout/core.py) with Schottky clamps from the output to each rail, and every whole-driver bench
runs it extracted, in both polarities.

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

Every figure below names its run. "CI" is the clean-clone `bash .ci/run` of commit 8a1614b
(2026-12-24, empty HOME, 8 cores), which ran `signoff run` on both configurations; its figures are
in doc/results/signoff_values.csv. Runs named "signoff sim" were made on 2026-12-24 on the same
circuits at one thread a run. Whole-driver benches run the core extracted (C only, fingers merged,
the leg one kit instance a finger, the clamps' lines put back) in both polarities.

| Corner | code chosen | cal time, us (release at 20 / 5 us) | trimmed fsw, kHz | idle, mA | efficiency at M = 0.5, % | vmax cal / eff, V | dead time rise / fall, ns |
|---|---|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 6 | 99.42 / 115.10 | 292.23 | 0.626 | 91.65 | 3.48 / 3.92 | 4.28 / 3.95 |
| slow_cold (ss, 2.7 V, -20 C) | 3 | 105.26 | 290.83 | 0.525 | 91.05 | 2.89 / 3.34 | 5.45 / 4.93 |
| slow_hot (ss, 2.7 V, 85 C) | 0 | 116.14 / 131.14 | 295.03 | 0.607 | 89.72 | 2.83 / 3.30 | 7.04 / 6.92 |
| fast_cold (ff, 3.6 V, -20 C) | 13 | 80.05 | 291.67 | 0.612 | 92.64 | 3.82 / 4.21 | 3.15 / 2.62 |
| limit | | <= 150 (135 aimed at a 20 us release) | 276 to 324 (284 to 314 aimed) | <= 1.0 (tt) | >= 80 | VDD + 0.8 | 2 to 8 |

All figures in the table come from CI except the release at 5 us at tt, which is `signoff sim
signoff/backphasedriver.toml cal_early --corner tt`; CI runs cal_early at slow_hot, where DONE comes
last. All four cal runs end locked in phase (start_lock), with the idle window opening 50 us after
DONE. cal_tone at tt chooses code 6, the idle run's code, in 98.90 us. The integrator's phase
margin is 59.60 to 70.56 deg over the four corners (GBW 36.6 to 54.3 MHz). The differential gain,
from eff at tt, is 1.997: 1.647 V between OUTP and OUTN for 0.825 V in. The Schottky clamps hold
the leg within one diode drop of the rails at every corner. They take 12,300 um2 of the core's
77,637 um2, and the idle current at tt rose from 0.542 to 0.626 mA in this landing, about the
0.08 mA the clamps cost on their first build.

Mismatch at slow_cold, 30 fixed seeds at the typical code 6 (CI, mc ends at 140 us and judges the
final ten periods after 95 us, 5 ns step cap): every sample locks, with a gap of at most 0.0076 %,
a phase of at most 1.94 % (sample 25, against the 2.5 % of the project's mc_phase row and the 5 % of
the lock test) and an offset of at most 13.83 mV (sample 1, limit 20 mV), at 266.64 to 273.12 kHz.
Before this landing's coupling the same seeds gave up to 4.92 % and 10.85 mV (CI of 2026-12-23).

| Sample | fsw, kHz | phase, % | offset, mV | Sample | fsw, kHz | phase, % | offset, mV | Sample | fsw, kHz | phase, % | offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 270.88 | 0.03 | 13.83 | 11 | 270.59 | 0.52 | 7.90 | 21 | 268.49 | 0.10 | 8.38 |
| 2 | 271.12 | 0.26 | 4.45 | 12 | 272.31 | 0.76 | 5.34 | 22 | 270.39 | 0.13 | 10.10 |
| 3 | 266.64 | 0.07 | 5.86 | 13 | 269.97 | 0.40 | 12.02 | 23 | 268.54 | 0.21 | 0.87 |
| 4 | 271.77 | 0.31 | 0.17 | 14 | 271.67 | 0.77 | 3.34 | 24 | 268.29 | 0.14 | 2.58 |
| 5 | 270.48 | 0.15 | 9.28 | 15 | 270.63 | 0.21 | 2.84 | 25 | 271.63 | 1.94 | 9.91 |
| 6 | 268.90 | 0.05 | 5.89 | 16 | 270.76 | 1.10 | 10.13 | 26 | 270.30 | 0.70 | 2.72 |
| 7 | 269.98 | 0.29 | 4.96 | 17 | 271.17 | 0.16 | 2.24 | 27 | 270.27 | 1.37 | 7.47 |
| 8 | 270.76 | 0.59 | 2.89 | 18 | 272.37 | 0.82 | 1.34 | 28 | 271.47 | 0.36 | 2.01 |
| 9 | 270.09 | 1.52 | 7.29 | 19 | 270.44 | 0.53 | 3.80 | 29 | 273.12 | 0.19 | 0.43 |
| 10 | 267.47 | 0.90 | 0.07 | 20 | 268.15 | 0.52 | 2.23 | 30 | 270.98 | 0.44 | 3.71 |

The crossings (tests/crossings.toml, outside CI; `signoff sim tests/crossings.toml cal` at each):
calibration holds the trimmed fsw inside the aimed 284 to 314 kHz at every one.

| Crossing | code chosen | cal time, us | trimmed fsw, kHz | idle, mA | vmax cal, V |
|---|---|---|---|---|---|
| slow_cold_high (ss, 3.6 V, -20 C, wcs passives) | 2 | 119.74 | 292.21 | 0.599 | 3.80 |
| fast_hot_low (ff, 2.7 V, 85 C, bcs passives) | 11 | 74.06 | 294.04 | 0.619 | 2.84 |
| slow_hot_bcs (ss, 2.7 V, 85 C, bcs passives) | 11 | 102.55 | 288.91 | 0.610 | 2.83 |
| fast_cold_wcs (ff, 3.6 V, -20 C, wcs passives) | 2 | 112.29 | 294.44 | 0.609 | 3.82 |

The anti-phase start (antiphase: a 300 kHz drive in anti-phase from 12 to 45 us, then idle, judged
on edges after 140 us of a 200 us run; `signoff sim ... antiphase` at each corner, 2026-12-24)
locks at every corner: phase 0.0009, 0.019, 0.023 and 0.0011 % and gap at most 0.00005 % at tt,
slow_cold, slow_hot and fast_cold, at 292.54, 270.52, 252.88 and 335.87 kHz.

Calibration against the bias current (`signoff sim signoff/backphasedriver.toml cal_ibias --corner
slow_hot,fast_cold --at ibias_scale=0.8,0.9,1.2`, outside CI): at slow_hot 8, 9 and 12 uA end at
codes 0, 0 and 2 and 278.85, 287.43 and 291.10 kHz, at fast_cold at codes 9, 11 and 15 and 292.61,
292.50 and 298.14 kHz. The aimed 284 to 314 kHz holds from 9 to 12 uA.

The loop delay td and its parts, in ns, from the block benches on the schematic (`signoff sim ...
comparator_delay core_delay integrator_ac --schematic` at each corner and crossing, 2026-12-23; the
comparator at the idle ramp of 0.2 V/us, the driver and leg hard-switched, the integrator's excess
phase at 300 kHz as time, with RfbB at the 100 k it then had). The comparator, gate driver and leg
have not changed since. The untrimmed fsw at the typical code 6 is the model bench's settled idle
transistor run (CI, 140 us at a 20 ns step cap, edges after 95 us).

| Corner | comparator | driver and leg | integrator | td | untrimmed fsw at code 6, kHz |
|---|---|---|---|---|---|
| tt | 25.58 | 3.48 | 2.67 | 31.72 | 292.40 |
| slow_cold | 21.57 | 4.30 | 2.66 | 28.53 | 269.69 |
| slow_hot | 22.90 | 5.64 | 3.43 | 31.97 | 252.03 |
| fast_cold | 27.04 | 2.52 | 2.11 | 31.67 | 335.78 |
| slow_cold_high | 26.06 | 3.24 | 2.62 | 31.91 | |
| fast_hot_low | 23.64 | 4.44 | 2.77 | 30.85 | |
| slow_hot_bcs | 22.90 | 5.31 | 2.88 | 31.09 | |
| fast_cold_wcs | 27.04 | 2.65 | 2.52 | 32.21 | |

slow_hot td / fast_cold td is 1.01. The drawn comparator is slower than its schematic: 26.6 / 25.6
ns at tt, 24.9 / 23.3 at slow_hot, 27.5 / 26.7 at fast_cold (rise / fall, extracted core, a scratch
bench of VINT to CMP and OUT run on 2026-12-22 and not kept), against 23.7 / 23.3 ns on the
schematic at tt.

The model of errors and noise (model bench in CI at each corner): the block benches at the corner
(schematic integrator and passives, extracted core, schematic leg), the model at the typical code 6,
and one settled idle transistor run of the whole driver at the same code. Noise is a .noise
estimate.

| Corner | THD at 1 kHz, -6 dBFS, % | A-weighted noise, uV | fsw model / transistors, kHz | model error, % | lock range, % of fsw |
|---|---|---|---|---|---|
| tt | 0.00774 | 53.83 | 289.88 / 292.40 | 0.86 | 2.90 |
| slow_cold | 0.01062 | 51.07 | 268.46 / 269.69 | 0.45 | 3.01 |
| slow_hot | 0.01388 | 62.22 | 250.11 / 252.03 | 0.76 | 4.18 |
| fast_cold | 0.00531 | 46.63 | 332.63 / 335.78 | 0.94 | 3.04 |
| limit | <= 0.05 (0.01 stretch) | <= 30 (stretch) | | <= 5 | |

The stronger coupling raised the noise gain from 5 to 6.4 and lowered the loop gain for the
differential signal, so THD misses the 0.01 % stretch at slow_cold and slow_hot (it met it at every
corner before) and the noise stretch is missed at every corner (both on the pending list). At
slow_cold RfbB gives 33.3 uV, the integrator 28.6, Rin 23.6, Rk/2 9.9 and RfbA 5.3 uV. The lock
range is the largest free-running fsw difference between the polarities that the coupling holds
within the 5 % phase test (one polarity's Cfb detuned in the model, from an anti-phase start).
`make model-sweep` gives the model's fsw against code and THD against level at every corner
(doc/results/model_sweep.csv).

The calibration logic (logic bench in CI): the testbench passes 943 checks and the reset test 6,
with no unknown output. With no switching the watchdog ends the search 53.4 us after reset release
at code 15 with DONE and FAULT. Its stock OpenROAD flow on sg13g2_stdcell (flow bench in CI): 55
flip-flops in 9,878 um2 at 37 % utilisation, 0 violations, worst setup slack 40.96 ns and worst hold
slack 0.196 ns over the slow and fast Liberty corners with a 5 % derate.

Efficiency against static modulation index (`make eff-sweep`, 2026-12-24, on these circuits;
doc/results/eff_sweep.log): 59.1, 85.7, 91.7 and 92.9 % at tt for 0.1, 0.25, 0.5 and 0.75, and
55.0, 83.0 and 89.7 % at slow_hot for 0.1 to 0.5, with vmax at most 3.99 and 3.36 V. At 0.9 at tt
and at 0.75 and 0.9 at slow_hot the loop stops switching: these put two to three times full scale
across the bridge as DC (design notes).

Planted faults (each a patch under tests/faults that signoff applies to a copy, CI): the
integrator's Miller capacitor at a quarter of its area (integrator_pm: 15.26 to 24.58 deg), the
dead-time capacitor dropped from the gate driver and the layout (dead_time: 1.59 ns at fast_cold),
via cuts of 0.16 um in the core's layout (DRC), and a watchdog that never fires (logic_bench: 27
failures).

Run time: CI passed in 43.8 min of wall time and 299 CPU-minutes on 8 cores (GNU time), against the
30 min and about 240 CPU-minutes aimed at (run_budget on the pending list). Both configurations
signed off: SIGNOFF PASS for backphasedriver (18 of 18 spec items, both faults caught) and for core
(DRC, LVS, extraction, dead time, both faults caught). The spec check took 2536 s, against 4493 s
in the CI of 2026-12-23 (76.7 min, 545 CPU-minutes): an mc sample took about 6 to 7 min with eight
runs side by side, against 12 to 14 min. A second clean-clone run on commit 85287ac (these
documents, the cal_ibias bench and a layout script that draws the same GDS) passed too and wrote the
same values.csv for both configurations, but took 56.7 min and 389 CPU-minutes for the same
simulations, so the machine's speed varies by about a third between runs. `make typ` took 639 s of wall time in this checkout with seven other runs on the machine.

## Commands

| Command | What it runs |
|---|---|
| `make` | the Python venv (requirements.txt), the d_cosim build of cal_ctrl, the core's GDS, its extraction and the merged extracted netlist |
| `make typ` | the cal bench at typical: the whole driver with its logic, about 11 min; leaves run/typ.raw |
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
| `signoff sim signoff/backphasedriver.toml cal_ibias --corner slow_hot --at ibias_scale=0.8,1.2` | calibration with IBIAS scaled from the bench's 10 uA (outside CI) |
| `signoff sim tests/crossings.toml BENCH --corner C` | one bench at a one-change corner or a crossing (outside CI) |

## Tools it needs

ngspice 45 (with XSPICE d_cosim and Icarus's ivlng), Icarus Verilog, Yosys (read_slang),
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, KLayout
with the IHP SG13G2 kit in $PDK_ROOT, Python 3 with venv (numpy, scipy, spicelib, matplotlib,
pytest from PyPI), and `signoff`, the project's sign-off command, which also runs Magic and netgen
for the core's extraction and LVS. Only the last line of `signoff run`, SIGNOFF PASS, is a
sign-off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints.
