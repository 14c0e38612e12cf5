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
   --> cal_ctrl (SystemVerilog, 19.2 MHz) --> CODE[3:0], HOLD, DONE
 HOLD_H also switches both Rin from the input pins to VCM while calibration runs.
```

![core layout](doc/core_layout.png)

The picture is made by layout/core_png.py from the GDS that layout/core.py draws.

## Results

Every figure below names its run; all were made on 2026-12-23 from this landing's circuits, with
the core extracted (C only, fingers merged) in both polarities. cal: `bash .ci/run` on a clean
clone, stopped during mc once the mc bench's 10 min time-out was found too short (now 40 min).
mc, eff, cal_tone and integrator_ac: `signoff sim signoff/backphasedriver.toml mc eff cal_tone
integrator_ac --samples 30 -j 8` on the same files. Dead time: `signoff run signoff/core.toml`
(DRC 0, LVS match, core 65,323 um2, 3,951 fF of wiring).

| Corner | code chosen | cal time, us | trimmed fsw, kHz | idle, mA | efficiency at M = 0.5, % | vmax cal / eff, V | dead time rise / fall, ns |
|---|---|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 6 | 139.7 | 296.11 | 0.542 | 91.94 | 3.49 / 4.72 | 4.28 / 3.93 |
| slow_cold (ss, 2.7 V, -20 C) | 3 | 139.0 | 294.95 | 0.515 | 91.08 | 2.89 / 4.06 | 5.44 / 4.93 |
| slow_hot (ss, 2.7 V, 85 C) | 1 | 129.8 | 290.18 | 0.515 | 90.04 | 2.87 / 4.10 | 7.01 / 6.90 |
| fast_cold (ff, 3.6 V, -20 C) | 13 | 126.6 | 295.48 | 0.561 | 92.82 | 3.80 / 4.95 | 3.17 / 2.59 |
| limit | | <= 150 | 276 to 324 (284 to 314 aimed) | <= 1.0 (tt) | >= 80 | VDD + 0.8 | 2 to 8 |

All four cal runs end locked in phase (start_lock), with the idle window opening 50 us after DONE.
Mismatch at slow_cold, 30 fixed seeds at the typical code 6: 29 samples lock, with a gap of
at most 0.010 %, a phase of at most 3.64 % and an offset of at most 11.89 mV (limits 0.5 %, 5 % and
20 mV), at 271.9 to 281.2 kHz. Sample 23 stops with 'timestep too small' at 154 us on node ibias,
so the three mismatch rows are not measured and stand on the pending list. cal_tone at tt chooses
code 6, the idle run's code, in 138.3 us. The integrator's phase margin is 60.7 to 71.5 deg over
the four corners.

The loop delay td and its parts, in ns (block benches on the schematic, signoff sim runs of
2026-12-22; the comparator at the idle ramp of 0.2 V/us, the driver and leg hard-switched, the
integrator's excess phase at 300 kHz as time). The drawn comparator is slower: 26.6 / 25.6 ns at
tt, 24.9 / 23.3 at slow_hot, 27.5 / 26.7 at fast_cold (rise / fall, extracted core, a scratch
bench of VINT to CMP and OUT that was not kept), against 23.7 / 23.3 ns on the schematic at tt.

| Corner | comparator | driver and leg | integrator | td | untrimmed fsw at code 6, kHz (schematic, settled mc) |
|---|---|---|---|---|---|
| tt | 25.58 | 3.48 | 2.67 | 31.73 | 300.75 |
| slow_cold | 21.57 | 4.30 | 2.66 | 28.53 | not settled: stopped at 123.5 us |
| slow_hot | 22.90 | 5.63 | 3.43 | 31.96 | 265.04 |
| fast_cold | 27.04 | 2.52 | 2.11 | 31.67 | 341.24 |

The untrimmed figures are from 67 um bank units; the landed bank has 64 um units. slow_hot td /
fast_cold td is 1.01. At the crossings (tests/crossings.toml, block benches once, 2026-12-22) the
extracted core's dead time is 3.53 to 6.86 ns and the integrator's phase margin 57.1 to 72.2 deg;
cal has not been run at the crossings.

Run time, one thread a run on a machine loaded by eight parallel runs: cal 12.0 to 16.2 min, an
mc sample 10.3 to 11.6 min, against the plan's 6 and 1.5 min. The four cal runs took 16 min of
wall time and the 30 mc samples, four eff runs, cal_tone and integrator_ac 50 min on 8 cores, so a
whole CI run takes about 70 min, over the 30 min aimed at.

## Commands

| Command | What it runs |
|---|---|
| `make` | the Python venv (requirements.txt), the d_cosim build of cal_ctrl, the core's GDS, its extraction and the merged extracted netlist |
| `make typ` | the cal bench at typical: the whole driver with its logic; leaves run/typ.raw |
| `make corners` | cal and eff at every corner |
| `make mc VDD=2.7` | the 30 fixed-seed mismatch samples at the corner of that supply (2.7 V: slow_cold) |
| `make blocks` | the block benches at every corner, on the schematics |
| `make core` | draws the core, runs signoff/core.toml (DRC, LVS, extraction, dead time) and reruns cal and eff with the extracted core |
| `make test` | unit tests, the cal_ctrl testbench, `signoff run` on each configuration in signoff/, and the pending list (what CI runs) |
| `python -m backphasedriver.fsw run/typ.raw` | switching frequency, duty cycle, gap and phase, offset, supply current, from edge times |
| `signoff sim signoff/backphasedriver.toml BENCH --corner C` | one bench at one corner |
| `signoff sim tests/crossings.toml BENCH --corner C` | one bench at a one-change corner or a crossing (outside CI) |

## Tools it needs

ngspice 45 (with XSPICE d_cosim and Icarus's ivlng), Icarus Verilog, Yosys (read_slang), KLayout
with the IHP SG13G2 kit in $PDK_ROOT, Python 3 with venv (numpy, scipy, spicelib, matplotlib,
pytest from PyPI), and `signoff`, the project's sign-off command, which also runs Magic and netgen
for the core's extraction and LVS. Only the last line of `signoff run`, SIGNOFF PASS, is a
sign-off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints.
