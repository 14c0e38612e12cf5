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

Every figure below names its run. "CI" is the clean-clone `bash .ci/run` of commit 94b774e
(started 2026-12-25 01:52, empty HOME, shared/ beside the clone, 8 cores), which runs `signoff
run` on both configurations; its figures here were read from its build folder
(build/signoff/backphasedriver/spec) as each bench finished, and Run cost below says how far it
had gone. "CI of 1928a32" is the previous landing's clean-clone run, whose figures are in
doc/results/signoff_values.csv. Runs named "signoff sim" were made on 2026-12-24 and 25 at one
thread a run. Whole-driver benches run the core extracted (C only, fingers merged, the leg one kit
instance a finger, the clamps' lines put back) in both polarities; the integrator, feedback pole,
bias and level shifter are schematics, with wire loads estimated on the floorplan (datasheet,
Layout). INP and INN come through 100 ohm each and VCM through 10 ohm with 100 nF at the pin, a
codec's outputs (harness.inc).

| Corner | code chosen | cal time, us (release at 20 / 5 us) | trimmed fsw, kHz | idle, mA | vmax in cal, V |
|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 6 | 109.53 | 298.99 | 0.829 | 3.47 |
| slow_cold (ss, 2.7 V, -20 C) | 2 | 122.39 | 301.05 | 0.725 | 2.88 |
| slow_hot (ss, 2.7 V, 85 C) | 0 | 118.23 / 133.23 | 299.11 | 0.806 | 2.83 |
| fast_cold (ff, 3.6 V, -20 C) | 14 | 103.69 | 296.86 | 0.818 | 3.81 |
| limit | | <= 150 (135 at a 20 us release) | 276 to 324 (294 to 306, fsw_trim) | <= 1.0 (tt) | VDD + 0.8 |

The cal runs at a release at 20 us from CI, the release at 5 us at slow_hot from signoff sim
(2026-12-25, the same circuits). All four end locked in phase (start_lock), with the idle window
opening 50 us after DONE. cal_tone at tt chooses code 6, the idle run's code, in 109.53 us
(signoff sim, 2026-12-25). slow_hot calibrates at code 0, the bank's end, 5.1 kHz above the
294 kHz of the fsw_trim row, and fast_cold at 14.
Efficiency, the leg's peak in eff, the dead time and the integrator's phase margin had not been
reached by this landing's CI when this was written. In the CI of 1928a32 (units of 77.4 um, no
wire loads or source impedances) they were 90.98, 90.13, 88.83 and 92.01 % at a static index of
0.5, 3.97, 3.37, 3.34 and 4.25 V, a shorter edge of 3.95, 4.93, 6.92 and 2.61 ns and 61.92, 66.18,
66.82 and 55.10 deg at tt, slow_cold, slow_hot and fast_cold; the idle current at tt rose there
from 0.626 to 0.829 mA with the low-noise integrator. With this landing's wire loads the integrator's phase margin is 54.82 deg
at fast_cold and 61.62 deg at tt (signoff sim integrator_ac, 2026-12-25).

The comparator's averaged delay on the idle ramp spreads 0.1295 ns sigma over the 30 fixed seeds
at slow_cold (CI of 1928a32, comparator_spread, limit 0.15 ns; the comparator has not changed since), against 0.446 ns for the comparator it
replaced. With it the coupling was eased from c = (RfbA || RfbB) / (Rk/2) = 2.3 to 0.8, and every
loop resistor was scaled by 1/1.5 with Cfb and Cint times 1.5 (RfbA 50 k, RfbB 100 k, Rk/2
41.7 k, Rin 135 k), so the noise gain fell from 6.4 to 4.2. The bank's unit is 76.5 um (C0
195 pF), set with the estimated wire loads in place.

Mismatch at slow_cold, 30 fixed seeds at the typical code 6 (CI of 1928a32, on units of 77.4 um,
mc ends at 140 us and judges the final ten periods after 95 us, 5 ns step cap): every sample locks, with a gap of at most 0.027 %,
a phase of at most 1.46 % (sample 27, against the 2.5 % of the project's mc_phase row and the 5 % of
the lock test) and an offset of at most 3.14 mV (sample 14, limit 20 mV), at 268.73 to 271.23 kHz.
Before that landing the same seeds gave up to 1.94 % and 13.83 mV at c = 2.3. On this landing's circuits (units of 76.5 um, wire loads, source impedances), the CI of 94b774e
finished all 30 samples: every one locks, with a gap of at most 0.022 %, a phase of at most
1.49 % (sample 27; mc_phase 2.5 %), an offset of at most 3.14 mV (sample 14), at 271.38 to
273.66 kHz, in 222,990 to 248,374 iterations a sample.

| Sample | fsw, kHz | phase, % | offset, mV | Sample | fsw, kHz | phase, % | offset, mV | Sample | fsw, kHz | phase, % | offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 269.99 | 0.44 | 0.16 | 11 | 270.56 | 1.09 | 1.38 | 21 | 269.84 | 0.65 | 0.48 |
| 2 | 269.38 | 0.32 | 2.21 | 12 | 269.70 | 0.68 | 1.29 | 22 | 269.97 | 0.71 | 2.83 |
| 3 | 270.74 | 0.84 | 2.14 | 13 | 270.60 | 1.00 | 0.17 | 23 | 270.02 | 1.06 | 1.39 |
| 4 | 270.96 | 1.14 | 0.45 | 14 | 270.81 | 0.77 | 3.13 | 24 | 270.06 | 0.66 | 0.91 |
| 5 | 271.06 | 0.80 | 1.14 | 15 | 270.97 | 1.02 | 0.35 | 25 | 268.98 | 0.27 | 1.22 |
| 6 | 269.19 | 0.57 | 2.52 | 16 | 269.48 | 0.65 | 1.14 | 26 | 270.28 | 0.14 | 2.82 |
| 7 | 270.23 | 0.40 | 0.42 | 17 | 269.26 | 0.20 | 1.23 | 27 | 271.23 | 1.46 | 0.76 |
| 8 | 270.08 | 0.92 | 0.08 | 18 | 270.18 | 0.91 | 0.44 | 28 | 269.94 | 0.82 | 1.78 |
| 9 | 269.16 | 0.28 | 2.16 | 19 | 270.73 | 0.63 | 0.69 | 29 | 269.79 | 0.71 | 2.07 |
| 10 | 271.05 | 1.26 | 0.88 | 20 | 268.73 | 0.80 | 1.30 | 30 | 270.16 | 0.58 | 0.73 |

The crossings (tests/crossings.toml, outside CI; `signoff sim tests/crossings.toml cal` at each),
on the circuits of the CI run of 1928a32 (bank units of 77.4 um, no source impedances or wire
loads; not run again on this landing's): calibration holds the trimmed fsw inside the 294 to
306 kHz of the fsw_trim row at every one (signoff sim, 2026-12-24).

| Crossing | code chosen | cal time, us | trimmed fsw, kHz | idle, mA | vmax cal, V |
|---|---|---|---|---|---|
| slow_cold_high (ss, 3.6 V, -20 C, wcs passives) | 2 | 123.96 | 296.76 | 0.802 | 3.79 |
| fast_hot_low (ff, 2.7 V, 85 C, bcs passives) | 10 | 113.12 | 300.56 | 0.820 | 2.84 |
| slow_hot_bcs (ss, 2.7 V, 85 C, bcs passives) | 9 | 114.01 | 299.86 | 0.811 | 2.83 |
| fast_cold_wcs (ff, 3.6 V, -20 C, wcs passives) | 2 | 121.61 | 302.11 | 0.813 | 3.81 |

On the circuits of the CI run of 1928a32 as well (not run again on this landing's): the
anti-phase start (antiphase: a 300 kHz drive in anti-phase from 12 to 45 us, then idle,
judged on edges after 140 us of a 200 us run; `signoff sim ... antiphase` at each corner,
2026-12-24) locks at every corner with the eased coupling: phase 0.250, 0.326, 0.286 and 0.218 %
and gap at most 0.0005 % at tt, slow_cold, slow_hot and fast_cold, at 296.62, 270.25, 254.47 and
344.68 kHz. A second reset of 2 us at 150 us (`make cal-reset`, tt) ends at code 6 again,
59.77 us after the second release, at 296.40 kHz and locked.

Calibration against the bias current, on those circuits too (`signoff sim signoff/backphasedriver.toml cal --corner
slow_hot,fast_cold --at ibias_scale=0.9,1.2`, outside CI, 2026-12-24): at slow_hot 9 and 12 uA end
at codes 0 and 1 and 288.99 and 301.53 kHz, at fast_cold at codes 11 and 15 and 300.95 and
304.57 kHz. The aimed 284 to 314 kHz holds from 9 to 12 uA, with slow_hot on the bank's end
below 10 uA.

Calibration after a slow supply ramp (supplies, VCM and IBIAS ramped over 100 us, reset released
at 110 us, while the loop's period still settles through the feedback pole; design notes). tt and
slow_hot are the project's rows fsw_trim_ramp and cal_time_ramp (in CI; the figures here are from
signoff sim on the same circuits, 2026-12-25); the others are `make cal-ramp` (signoff sim,
2026-12-25, outside CI). At slow_cold and slow_cold_high the runs reached the cal bench's old
40 min time-out with ten runs side by side, after the search had ended but before the idle
window: the code and the last decision's time are read from the logic's count log, and fsw was
not measured (design notes, Time-outs).

| Corner | code chosen | cal time after the release at 110 us, us | trimmed fsw, kHz | locked |
|---|---|---|---|---|
| tt | 6 | 73.59 | 298.99 | 1 |
| slow_hot | 0 | 84.01 | 299.12 | 1 |
| slow_cold | 2 | about 92 (last decision at 202.4 us) | not measured: time-out | |
| fast_cold | 14 | 56.40 | 296.86 | 1 |
| slow_cold_high | 2 | about 87 (last decision at 196.8 us) | not measured: time-out | |
| fast_hot_low | 11 | 66.25 | 297.53 | 1 |
| slow_hot_bcs | 10 | 66.45 | 296.58 | 1 |
| fast_cold_wcs | 3 | 76.82 | 296.52 | 1 |

A loop still settling when reset is released: after a slow ramp the period rises for tens of
microseconds (the feedback pole's own settling, about 10 us at code 8 at tt; design notes), so a
count read early is low. The logic keeps on a trial's first count only two cycles under its
threshold, and decides on a pair of counts only at the trial's last count (datasheet,
Calibration). Its testbench (logic bench in CI) sweeps f0 from 236 to 380 kHz with the period at
release off by 2 or 5 % of either sign relaxing with 5, 15 or 50 us: every sweep within 5 % over
5 us and 2 % over 15 us holds every check; the slower ones list their misses, cases with misses
at -5 % over 50 us 72, -2 % over 50 us 4, +2 % over 50 us 33, +5 % over 15 us 3 and +5 % over
50 us 97 of 289 each, every case inside the binding 276 to 324 kHz.

The codec's source impedances moved nothing that cal measures at tt (296.396 kHz and 0.8287 mA
with them alone against 296.40 kHz and 0.829 mA in the CI of 1928a32; scratch signoff sim,
2026-12-24). The estimated wire loads lowered fsw at tt by about 1 kHz and put tt's count at code
6 on the threshold, where cal_tone ended at code 5; the bank's unit went from 77.4 to 76.5 um
(Cfb 2.3 % less) to centre the trim again with them in place (design notes).

The model of errors and noise (model bench in the CI of 1928a32 at each corner, on units of
77.4 um and without the wire loads; not yet read from this landing's CI): the block benches at the corner
(schematic integrator and passives, extracted core, schematic leg), the model at the code that the
logic's rule chooses on the model's own fsw, and one settled idle transistor run of the whole
driver at that code. Noise is a .noise estimate.

| Corner | code | THD at 1 kHz, -6 dBFS, % | A-weighted noise, uV | fsw model / transistors, kHz | model error, % | lock range, % of fsw |
|---|---|---|---|---|---|---|
| tt | 5 | 0.00313 | 23.69 | 301.43 / 303.62 | 0.72 | 1.48 |
| slow_cold | 2 | 0.00447 | 22.58 | 298.10 / 298.92 | 0.28 | 1.64 |
| slow_hot | 0 | 0.00647 | 27.34 | 297.11 / 297.10 | 0.00 | 2.02 |
| fast_cold | 13 | 0.00199 | 20.55 | 295.68 / 299.34 | 1.22 | 1.25 |
| limit | | <= 0.05 (0.01 stretch) | <= 30 (stretch) | | <= 5 | |

On this landing's circuits the model bench at slow_hot, the worst corner for noise (signoff sim,
2026-12-25), chooses code 0 and reads 0.00648 % THD, 27.34 uV of noise, 300.24 / 299.35 kHz
(0.30 %) and a lock range of 2.02 %: both stretch rows still met there; the other corners were
not run again. In the CI of 1928a32 both stretch rows are met at every corner. At slow_hot, the worst corner, Rin gives 17.19 uV,
RfbB 16.29, the integrator 11.24, Rk/2 5.74 and RfbA 5.24 uV. The model's rule chooses code 5 at
tt where the transistors' cal chooses 6, since the model's fsw at code 6, 294.14 kHz, falls
0.4 % below the logic's 295.4 kHz threshold.
The lock range is the largest free-running fsw difference between the polarities that the
coupling holds within the 5 % phase test (one polarity's Cfb detuned in the model, from an
anti-phase start); the weaker coupling lowered it from 2.90 to 4.18 % to 1.25 to 2.02 %, against
worst mismatch phases that fell at the same time. `make model-sweep` gives the model's fsw against
code and THD against level at every corner (doc/results/model_sweep.csv).

The calibration logic (Icarus on this commit's RTL and testbench, make logic-bench, 2026-12-25):
the testbench passes 65,191 checks and the reset test 14, with no unknown output. Its stock
OpenROAD flow on sg13g2_stdcell (make flow on this commit's RTL, 2026-12-25, 461 s of wall time):
55 flip-flops, 0 violations and a worst slack of 0.197 ns (hold, fast Liberty) over the slow and
fast Liberty corners with a 5 % derate.

Planted faults (each a patch under tests/faults that signoff applies to a copy, CI of 1928a32): the
integrator's Miller capacitor at a quarter of its area (integrator_pm), the dead-time capacitor
dropped from the gate driver and the layout (dead_time), via cuts of 0.16 um in the core's layout
(DRC), and a watchdog that never fires (logic_bench); each was caught.

Run cost. This landing's clean-clone CI run (commit 94b774e, started at 01:52 on 2026-12-25) had
not finished when this README was last written (03:40 on 2026-12-25: the four cal runs and the 30 mc samples had finished, and every figure
read from them met its row; eff had started). The machine showed 35 % steal time,
and an mc sample at slow_cold took 234,243 to 244,553 ngspice iterations (rusage traniter), as in
the CI of 1928a32 (228,028 to 251,002), but 1,297 to 1,408 s of analysis against 529 s for sample
1 then: about 2.5 times the time per iteration, so its wall time and CPU-minutes say little about
the design. In iterations, this landing adds the two cal runs of the ramp rows, 559,112 at tt and
593,578 at slow_hot (signoff sim, 2026-12-25), about as many as five mc samples; a 260 us cal run
takes 434,987 to 490,297 (CI). At the rate of the CI of 1928a32 (429.8 CPU-minutes in all,
backphasedriver 424.0 and core 4.5, 62.9 min of wall time; about 9 CPU-minutes an mc sample) the
two runs add about 45 CPU-minutes, to about 475 against the 271 of c20ca05: the 10 % aim stays
missed (run_budget on the pending list). The source impedances and wire loads did not change the
iterations of a sample.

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
| `signoff sim signoff/backphasedriver.toml cal --corner slow_hot --at ibias_scale=0.8,1.2` | calibration with IBIAS scaled from the bench's 10 uA (outside CI) |
| `make crossings`, `make cal-ibias`, `make cal-reset`, `make cal-ramp` | calibration at the four crossings, with IBIAS at 9 and 12 uA, with a second reset after DONE, and after a 100 us supply ramp with reset released at 110 us at slow_cold, fast_cold and the crossings (outside CI) |
| `signoff sim signoff/backphasedriver.toml cal --corner tt --at t_ramp=100u --at t_release=110u` | calibration after a slow supply ramp: every whole-driver bench takes the ramp time t_ramp (10 us unless set) |
| `signoff sim tests/crossings.toml BENCH --corner C` | one bench at a one-change corner or a crossing (outside CI) |

## Tools it needs

ngspice 45 (with XSPICE d_cosim and Icarus's ivlng), Icarus Verilog, Yosys (read_slang),
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, KLayout
with the IHP SG13G2 kit in $PDK_ROOT, Python 3 with venv (numpy, scipy, spicelib, matplotlib,
pytest from PyPI), and `signoff`, the project's sign-off command, which also runs Magic and netgen
for the core's extraction and LVS. Only the last line of `signoff run`, SIGNOFF PASS, is a
sign-off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints.
