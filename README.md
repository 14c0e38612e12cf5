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

Every figure below names its run. "CI" is the clean-clone `bash .ci/run` of commit ed29890
(2026-12-25, 12:31 to 14:12, empty HOME, shared/ beside the clone, 8 cores), which ran `signoff run`
on the three configurations at once, each to SIGNOFF PASS; its figures are in
doc/results/signoff_values.csv and release_values.csv, read from its build folder
(build/signoff/*/spec). Its circuits, logic and benches are those of the final commit, whose
Makefile also runs the unit tests and the logic testbench beside the configurations: a clean-clone
run of d753c1b, which also ran mc at a 10 ns step cap, passed with SIGNOFF PASS for the three
configurations in 87.7 min (design notes, CI's wall time). The circuits and logic are those of
67a956a, whose clean-clone run gave the same figures but for cal's trimmed fsw, which moved by at
most 0.015 kHz now that cal stops 100 us after DONE. "CI of 1928a32" is the previous landing's
clean-clone run. Runs named "signoff sim" were made on 2026-12-24 and 25 at one thread a run, those
of cal before its runs stopped after DONE. Whole-driver benches run the core extracted (C only,
fingers merged, the leg one kit instance a finger, the clamps' lines put back) in both polarities;
the integrator, feedback pole, bias and level shifter are schematics, with wire loads estimated on
the floorplan (datasheet, Layout). INP and INN come through 100 ohm each and VCM through 10 ohm with
100 nF at the pin, a codec's outputs (harness.inc).

The release at 5 us in the table below comes halfway up the 10 us ramp, before VDD and VDDD are
within their operating range (datasheet, Operating conditions), and at slow_cold it fails the
150 us limit.

| Corner | code chosen | cal time, us (release at 20 / 5 us) | trimmed fsw, kHz | idle, mA | vmax in cal, V |
|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 6 | 109.53 | 298.99 | 0.829 | 3.47 |
| slow_cold (ss, 2.7 V, -20 C) | 2 | 122.39 / fails the limit | 301.05 | 0.725 | 2.88 |
| slow_hot (ss, 2.7 V, 85 C) | 0 | 118.23 / 133.23 | 299.11 | 0.806 | 2.83 |
| fast_cold (ff, 3.6 V, -20 C) | 14 | 103.69 | 296.86 | 0.818 | 3.81 |
| limit | | <= 150 (135 at a 20 us release) | 276 to 324 (294 to 306, fsw_trim) | <= 1.0 (tt) | VDD + 0.8 |

All figures from CI. All four end locked in phase (start_lock), with the idle window opening 50 us
after DONE. cal_tone at tt chooses code 6, the idle run's code (cal_tone_code reads 0). slow_hot
calibrates at code 0, the bank's end, 5.1 kHz above the 294 kHz of the fsw_trim row, and
fast_cold at 14.
Efficiency at a static index of 0.5 is 90.98, 90.17, 88.87 and 92.05 %, the leg's peak in eff
3.98, 3.37, 3.34 and 4.21 V, the shorter edge's dead time 3.95, 4.93, 6.92 and 2.61 ns (core
configuration) and the integrator's phase margin 61.62, 65.91, 66.51 and 54.82 deg at tt,
slow_cold, slow_hot and fast_cold (CI). The idle current at tt rose from 0.626 to 0.829 mA with
the low-noise integrator of the previous landing.

The comparator's averaged delay on the idle ramp spreads 0.1295 ns sigma over the 30 fixed seeds
at slow_cold (CI, comparator_spread, limit 0.15 ns), against 0.446 ns for the comparator it
replaced. With it the coupling was eased from c = (RfbA || RfbB) / (Rk/2) = 2.3 to 0.8, and every
loop resistor was scaled by 1/1.5 with Cfb and Cint times 1.5 (RfbA 50 k, RfbB 100 k, Rk/2
41.7 k, Rin 135 k), so the noise gain fell from 6.4 to 4.2. The bank's unit is 76.5 um (C0
195 pF), set with the estimated wire loads in place.

Mismatch at slow_cold, 30 fixed seeds at the typical code 6 (CI; mc ends at 140 us and judges the
final ten periods after 95 us, 5 ns step cap): every sample locks, with a gap of at most 0.022 %
(sample 6), a phase of at most 1.49 % (sample 27, against the 2.5 % of the project's mc_phase row
and the 5 % of the lock test) and an offset of at most 3.14 mV (sample 14, limit 20 mV), at
271.38 to 273.66 kHz, in 222,990 to 248,374 iterations a sample. On the circuits of 1928a32
(units of 77.4 um, no wire loads or source impedances) the same seeds gave at most 1.46 % and
3.14 mV, and at c = 2.3 before that at most 1.94 % and 13.83 mV.

| Sample | fsw, kHz | phase, % | offset, mV | Sample | fsw, kHz | phase, % | offset, mV | Sample | fsw, kHz | phase, % | offset, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 272.43 | 0.46 | 0.20 | 11 | 273.00 | 1.11 | 1.38 | 21 | 272.25 | 0.65 | 0.44 |
| 2 | 271.80 | 0.33 | 2.19 | 12 | 272.13 | 0.69 | 1.30 | 22 | 272.39 | 0.72 | 2.80 |
| 3 | 273.14 | 0.84 | 2.14 | 13 | 273.03 | 1.02 | 0.17 | 23 | 272.42 | 1.06 | 1.40 |
| 4 | 273.39 | 1.15 | 0.48 | 14 | 273.20 | 0.75 | 3.14 | 24 | 272.46 | 0.65 | 0.94 |
| 5 | 273.46 | 0.79 | 1.13 | 15 | 273.40 | 1.03 | 0.33 | 25 | 271.38 | 0.25 | 1.25 |
| 6 | 271.81 | 0.60 | 2.45 | 16 | 271.93 | 0.67 | 1.14 | 26 | 272.68 | 0.14 | 2.78 |
| 7 | 272.66 | 0.42 | 0.44 | 17 | 271.69 | 0.21 | 1.22 | 27 | 273.66 | 1.49 | 0.75 |
| 8 | 272.51 | 0.92 | 0.09 | 18 | 272.58 | 0.91 | 0.47 | 28 | 272.37 | 0.83 | 1.78 |
| 9 | 271.58 | 0.28 | 2.16 | 19 | 273.15 | 0.63 | 0.70 | 29 | 272.19 | 0.70 | 2.04 |
| 10 | 273.48 | 1.27 | 0.89 | 20 | 271.39 | 0.84 | 1.24 | 30 | 272.59 | 0.58 | 0.75 |

The crossings (tests/crossings.toml, outside CI; `signoff sim tests/crossings.toml cal` at each as
`make crossings` runs it, 2026-12-25, on this landing's circuits): calibration holds the trimmed fsw
inside the 294 to 306 kHz of the fsw_trim row at every one.

| Crossing | code chosen | cal time, us | trimmed fsw, kHz | idle, mA | vmax cal, V |
|---|---|---|---|---|---|
| slow_cold_high (ss, 3.6 V, -20 C, wcs passives) | 2 | 114.58 | 299.27 | 0.803 | 3.79 |
| fast_hot_low (ff, 2.7 V, 85 C, bcs passives) | 11 | 91.40 | 297.53 | 0.819 | 2.84 |
| slow_hot_bcs (ss, 2.7 V, 85 C, bcs passives) | 10 | 113.49 | 296.56 | 0.811 | 2.83 |
| fast_cold_wcs (ff, 3.6 V, -20 C, wcs passives) | 3 | 127.86 | 296.53 | 0.811 | 3.81 |

On the circuits of the CI run of 1928a32 (not run again on this landing's): the anti-phase start
(antiphase: a 300 kHz drive in anti-phase from 12 to 45 us, then idle, judged on edges after
140 us of a 200 us run; `signoff sim ... antiphase` at each corner, 2026-12-24) locks at every
corner with the eased coupling: phase 0.250, 0.326, 0.286 and 0.218 % and gap at most 0.0005 %
at tt, slow_cold, slow_hot and fast_cold, at 296.62, 270.25, 254.47 and 344.68 kHz.

On this landing's circuits (signoff sim, 2026-12-25, outside CI): a second reset of 2 us at
150 us (`make cal-reset`, tt) ends at code 6 again, 66.17 us after the second release, at
298.99 kHz and locked. Calibration against the bias current (`make cal-ibias`): at slow_hot 9 and
12 uA end at codes 0 and 1 and 291.24 and 303.92 kHz, at fast_cold at codes 12 and 15 and 298.17
and 307.49 kHz, in 67.97 to 118.69 us. The aimed 284 to 314 kHz holds from 9 to 12 uA, with
slow_hot on the bank's low end from 10 uA down and fast_cold on its high end at 12 uA. A first
run of the command, while cal_time_early still stood in signoff/backphasedriver.toml, also crossed
the release at 5 us: at slow_hot 128.02 and 117.08 us at 9 and 12 uA, codes 0 and 1, within the
150 us of cal_time_early.

Calibration after a slow supply ramp (supplies, VCM and IBIAS ramped over 100 us, reset released
at 110 us, while the loop's period still settles through the feedback pole; design notes). tt and
slow_hot are the project's rows fsw_trim_ramp and cal_time_ramp (CI); the others are the runs of
`make cal-ramp` (signoff sim, outside CI): fast_cold and three crossings from a run of ten side
by side on 2026-12-25, slow_cold and slow_cold_high run again later that day with the same
command, since that first run reached the cal bench's old 40 min time-out there after the search
had ended (design notes, Time-outs).

| Corner | code chosen | cal time after the release at 110 us, us | trimmed fsw, kHz | locked |
|---|---|---|---|---|
| tt | 6 | 73.59 | 298.99 | 1 |
| slow_hot | 0 | 84.01 | 299.11 | 1 |
| slow_cold | 2 | 92.44 | 301.05 | 1 |
| fast_cold | 14 | 56.40 | 296.86 | 1 |
| slow_cold_high | 2 | 86.87 | 299.27 | 1 |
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

The model of errors and noise (model bench in CI at each corner): the block benches at the corner
(schematic integrator and passives, extracted core, schematic leg), the model at the code that the
logic's rule chooses on the model's own fsw, and one settled idle transistor run of the whole
driver at that code. Noise is a .noise estimate.

| Corner | code | THD at 1 kHz, -6 dBFS, % | A-weighted noise, uV | fsw model / transistors, kHz | model error, % | lock range, % of fsw |
|---|---|---|---|---|---|---|
| tt | 6 | 0.00313 | 23.69 | 297.21 / 299.19 | 0.66 | 1.48 |
| slow_cold | 2 | 0.00447 | 22.58 | 301.26 / 301.38 | 0.04 | 1.64 |
| slow_hot | 0 | 0.00648 | 27.34 | 300.24 / 299.35 | 0.30 | 2.02 |
| fast_cold | 13 | 0.00199 | 20.55 | 298.68 / 302.17 | 1.15 | 1.25 |
| limit | | <= 0.05 (0.01 stretch) | <= 30 (stretch) | | <= 5 | |

Both stretch rows are met at every corner. At slow_hot, the worst corner for noise, Rin gives
17.19 uV, RfbB 16.29, the integrator 11.24, Rk/2 5.74 and RfbA 5.24 uV. The model's rule chooses
the transistors' code at tt, slow_cold and slow_hot, and 13 at fast_cold where cal chooses 14: the
model reads 293.45 kHz at code 14 (model, --code 14), below the logic's 295.4 kHz threshold, where
the transistors read 296.86 kHz (cal).
The lock range is the largest free-running fsw difference between the polarities that the
coupling holds within the 5 % phase test (one polarity's Cfb detuned in the model, from an
anti-phase start); the weaker coupling lowered it from 2.90 to 4.18 % to 1.25 to 2.02 %, against
worst mismatch phases that fell at the same time. `make model-sweep` gives the model's fsw against
code and THD against level at every corner (doc/results/model_sweep.csv).

The calibration logic (Icarus, logic bench in CI): the testbench passes 65,191 checks and the
reset test 14, with no unknown output. Its stock OpenROAD flow on sg13g2_stdcell (flow bench in
CI, 355 s of wall time; make flow on the same RTL gave 55 flip-flops): 0 violations and a worst
slack of 0.197 ns (hold, fast Liberty) over the slow and fast Liberty corners with a 5 % derate.

Planted faults (each a patch under tests/faults that signoff applies to a copy, CI): the
integrator's Miller capacitor at a quarter of its area (caught by integrator_pm: -4.14 to 6.31
deg), the dead-time capacitor dropped from the gate driver and the layout (dead_time: 1.6 ns at
fast_cold), via cuts of 0.16 um in the core's layout (DRC, Via1 width) and a watchdog that never
fires (logic_bench: 27 failed checks); each was caught.

Run cost (CI, GNU time of each configuration, the three run at once): 100.6 min of wall time for
the whole of .ci/run and 742.3 CPU-minutes (user and system), backphasedriver 659.5 (96.1 min),
release 70.9 (49.6 min) and core 7.5 (6.9 min), against 117.0 min and 780.8 CPU-minutes for the CI
of 67a956a, whose simulations differed only in running cal and cal_tone on after DONE. The 10 % aim
over the 271 CPU-minutes of c20ca05 stays missed (run_budget on the pending list). Counted in
ngspice iterations (rusage traniter), the benches took 11.84 million against 12.62: mc 7.11
(222,990 to 248,374 a sample, unchanged), cal 2.81 (373,401 to 414,089 for each usual run against
434,987 to 490,297, 427,734 and 429,193 for the ramp runs against 559,112 and 593,578, 376,935 for
the early release), eff 1.05, model 0.67 and cal_tone 0.20 against 0.37. The rest of the cost is
the machine's rate: an mc sample ran 5.1 ms an iteration with ten runs side by side, against 3.9 ms
with eight in the CI of 67a956a and about 2.2 ms in the CI of 1928a32, and sample 1's deck ran 3.1
to 3.4 ms alone (design notes, CI's wall time). The final commit's Makefile starts the
configurations 1 min into .ci/run instead of 4.5, with the unit tests and the logic testbench
beside them; its clean-clone run (d753c1b, with mc at a 10 ns cap that the final commit returns
to 5 ns) took 87.7 min and 666.6 CPU-minutes (backphasedriver 586.3, release 69.1, core 6.9).
The clean-clone run of ea8b9dc (2026-12-26), whose simulations are those of ed29890 and gave the
same figures, took the same 11.84 million iterations in 60.4 min and 452.9 CPU-minutes
(backphasedriver 404.8, release 40.8, core 4.7).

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
| `make test` | unit tests, the cal_ctrl testbench, `signoff run` on the three configurations in signoff/ at once, and the pending list (what CI runs) |
| `.venv/bin/python -m backphasedriver.model --index 0.5 --tone 1000` | THD of a 1 kHz tone at -6 dBFS and the A-weighted output noise (a .noise estimate), from the model at tt (`--params` names another corner's file, `--fsw` and `--lock` give idle fsw and the lock range) |
| `.venv/bin/python -m backphasedriver.fsw run/typ.raw --settle-us 50` | switching frequency, duty cycle, gap and phase, offset, supply current and the leg's peak voltage, from edge times after DONE plus 50 us (efficiency only where the load carries a signal) |
| `signoff sim signoff/backphasedriver.toml BENCH --corner C` | one bench at one corner |
| `signoff sim signoff/backphasedriver.toml cal --corner slow_hot --at ibias_scale=0.8,1.2 --at t_ramp=10u --at t_release=20u` | calibration with IBIAS scaled from the bench's 10 uA (outside CI); without the last two it also runs each scale with the cal rows' early release and slow ramp |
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
(signoff/pending), which `make test` prints. There are three configurations:
signoff/backphasedriver.toml holds the specification's locked rows and the project's own rows on
the whole driver, signoff/release.toml the project's rows on calibration from a slow supply ramp,
from a release halfway up the ramp and with a tone at release, and signoff/core.toml the drawn
core. `make test` runs them at once and prints each one's output when it ends.
