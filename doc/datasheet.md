# backphasedriver datasheet

backphasedriver is a filterless bridge-tied class-D driver for a 32 ohm earpiece, for the audio
codec of a battery-powered handset, on IHP SG13G2 at 2.7 to 3.6 V and -20 to 85 C. Each polarity
is a self-oscillating loop of a Miller integrator, a continuous-time comparator, a break-before-make
gate driver, an sg13_hv output leg and one feedback pole, with no carrier. A coupling resistor
between the two feedback poles pulls the polarities into frequency and phase, so the idle output is
three-level and the idle current stays low. The loop's own switching frequency, near 300 kHz,
moves with process, so at start-up the on-chip logic counts 19.2 MHz clock cycles over four
switching periods and searches the 4-bit capacitor bank of both feedback poles from its MSB, while
the inputs are muted and the polarities are held in phase. The closed-loop gain is 2, and full
scale is 1.0 V peak across the load.

## Pins

| Pin | Type | Direction | Min | Typ | Max | Function |
|---|---|---|---|---|---|---|
| VDD | supply | in | 2.7 V | 3.3 V | 3.6 V | driver supply |
| VSS | ground | in | | 0 V | | ground |
| VDDD | supply | in | 1.08 V | 1.2 V | 1.32 V | logic supply |
| INP, INN | analog | in | | VCM | | differential input, 0.5 V peak at full scale |
| OUTP, OUTN | analog | out | | | | bridge output to the load |
| VCM | analog | in | | VDD/2 | | input common mode |
| IBIAS | current | in | | 10 uA | | bias reference, drawn from VDD into the pin |
| CLK | digital, VDDD | in | | 19.2 MHz | | calibration clock |
| RST_N | digital, VDDD | in | | | | reset, low active; calibration starts at its release |
| DONE | digital, VDDD | out | | | | high once calibration has ended |
| FAULT | digital, VDDD | out | | | | high when calibration ended on the watchdog (no switching seen) |

## Operating conditions

Unless a figure says otherwise it was taken at VDD = 3.3 V, VDDD = 1.2 V, 27 C, typical process,
VCM = VDD/2, IBIAS = 10 uA, a 32 ohm plus 100 uH load with 0.5 ohm of wiring in each leg and 5 pF
at each output, supplies ramped from zero in 10 us and RST_N released at 20 us. The corners are:

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 3.3 V | 27 C | typical |
| slow_cold | ss | 2.7 V | -20 C | worst-case speed (high R, high C) |
| slow_hot | ss | 2.7 V | 85 C | worst-case speed |
| fast_cold | ff | 3.6 V | -20 C | best-case speed |

Calibration is characterised for IBIAS = 10 uA only. The comparator's delay follows its bias
current, so a bias far from 10 uA moves the untrimmed frequency and uses up the bank sooner.
RST_N is characterised for a release after the supplies have settled.

## Results

Every figure comes from the clean-clone CI run of 2026-12-23 (commit bfaae16, `signoff run` on
both configurations) unless it names another run. Views: X is a transistor run with the core
extracted (C only, both polarities) and the other analog blocks as schematics, S is a schematic
run, M is the model with its parameters from block benches at the same corner, L is the logic in
Icarus or its routed netlist.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | View |
|---|---|---|---|---|---|---|
| Idle fsw after calibration, kHz | 276 to 324 | 296.11 | 294.95 | 290.18 | 295.48 | X |
| Code chosen | | 6 | 3 | 1 | 13 | X |
| Calibration time after reset release, us | <= 150 | 139.74 | 139.06 | 129.84 | 126.61 | X |
| Idle supply current, logic excluded, mA | <= 1.0 at tt | 0.542 | 0.515 | 0.515 | 0.561 | X |
| Starts, calibrates and locks in phase | 1 | 1 | 1 | 1 | 1 | X |
| Efficiency at a static index of 0.5, % | >= 80 | 91.94 | 91.08 | 90.04 | 92.82 | X |
| Largest leg voltage in eff, V | VDD + 0.8 (aimed) | 4.71 | 4.06 | 4.10 | 4.95 | X |
| Largest leg voltage in cal, V | VDD + 0.8 (aimed) | 3.49 | 2.89 | 2.87 | 3.80 | X |
| Integrator phase margin, deg | >= 45 | 64.72 | 71.55 | 67.14 | 60.65 | S |
| Dead time, shorter edge, ns | 2 to 8 | 3.93 | 4.93 | 6.90 | 2.59 | X |
| THD, 1 kHz at -6 dBFS, % | <= 0.05 (0.01 stretch) | 0.00382 | 0.00525 | 0.00726 | 0.00240 | M |
| A-weighted output noise, uV | <= 30 (stretch) | 37.60 | 35.57 | 43.49 | 32.57 | M (.noise estimate) |
| Model against transistors, idle fsw, % | <= 5 | 0.84 | 0.49 | 0.75 | 1.05 | M, X |
| Lock range, % of fsw | | 1.45 | 2.47 | 3.66 | 1.46 | M |
| Code with a -6 dBFS tone at reset release | 6 at tt | 6 | | | | X |
| Logic testbench and reset test, failures | 0 | 0 | | | | L |
| Flow violations / worst slack, ns | 0 / >= 0 | 0 / 0.197 | | | | L |

Mismatch at slow_cold, 2.7 V, 30 fixed seeds, bank at code 6 (X): every sample starts and locks,
with a gap of at most 0.0063 % (limit 0.5 %), an output offset of at most 10.85 mV (limit 20 mV)
and a phase between the polarities of 0.11 to 4.92 % against the 5 % of the lock test.

The noise row is a stretch row and is missed at every corner. The device voltage in eff exceeds
one diode drop beyond VDD at every corner, an artefact of the leg's netlist written as one
instance per device, whose body diode is far weaker than its drawn fingers.

## Curves

![fsw against code](fsw_code.png)

Idle fsw against the bank code from the model at each corner (lines), with the transistor runs on
the extracted core at code 6 before calibration (open) and at the calibrated code (filled). The
band is the 276 to 324 kHz limit. From `make model-sweep` and doc/results/fsw_points.csv.

![efficiency against index](efficiency.png)

Efficiency against static modulation index on the extracted core at tt and slow_hot (`make
eff-sweep`, 2026-12-23, and the 0.5 points of the CI run). Above an index of 0.5 at tt and 0.625
at slow_hot the runs did not complete or the loop stopped switching. Those inputs put two to three
times full scale across the bridge as DC.

![THD against level](thd_level.png)

THD of a 1 kHz tone against level from the model at each corner (`make model-sweep`). At
-6 dBFS most of the model's THD comes from the dead time (at tt 0.00113 % with the dead time
removed from the model, against 0.0038 %). THD falls by two decades between -20 and -30 dBFS
except at fast_cold, whose dead time is shortest; that step was not traced further.

![offset over mismatch](offset.png)

Output offset over the 30 mismatch samples at slow_cold (CI run).

![dead time](dead_time.png)

Dead time of the shorter edge, schematic beside extracted core (`signoff sim signoff/core.toml
core_deadtime` with and without --schematic, 2026-12-23). The schematic carries no wire load, and
the sense chains count on about 30 fF of drawn wiring, so only the extracted core is judged.

## Layout

![core layout](core_layout.png)

The core (comparator, gate driver and output leg of one polarity) is drawn by layout/core.py in
65,323 um2, with zero DRC errors and an LVS match (signoff/core.toml in the CI run).

## Calibration

After RST_N rises the logic holds CODE at 15, sets HOLD (the polarities coupled through Rh and
both inputs switched to VCM) and waits for two rising edges of the P polarity's comparator. It
then tries each bank bit from the MSB, counting 19.2 MHz cycles over four switching periods, and
keeps a bit while the count is at most 266 (four periods at 288.7 kHz, the middle of a code step).
A trial ends once its count is conclusive. Afterwards HOLD falls and DONE rises. Where no rising
edge arrives for 1024 clock cycles (53.3 us), after reset release or during the search, the logic
ends the search at code 15 with DONE and FAULT high, so calibration never hangs. With no
switching at all, DONE rises 53.4 us after reset release (the logic's testbench).

| Logic figure | Value | Run |
|---|---|---|
| testbench checks | 709 passed, 0 failed | logic bench (tb/cal_ctrl_tb.sv, Icarus) |
| reset test, unknown outputs | 6 passed, 0 failed | logic bench (tb/cal_ctrl_reset_tb.sv, Icarus) |
| cells after the stock OpenROAD flow | 720 on sg13g2_stdcell, 9,360 um2 at 37 % utilisation | flow bench |
| routing and DRC violations | 0 | flow bench |
| worst setup slack, slow / fast Liberty, 5 % derate | 40.95 / 41.61 ns | flow bench |
| worst hold slack, slow / fast Liberty, 5 % derate | 0.473 / 0.197 ns | flow bench |

## Model of errors and noise

The audio figures come from backphasedriver.model, an event-driven model of both polarities that
is linear between switching events and solved exactly there by matrix exponential. At each corner
the model bench simulates the blocks in ngspice (the integrator's A0, GBW and excess phase and its
input-referred .noise spectrum, the drawn core's delay against the VINT slope and its dead time,
the leg's on-resistance and body-diode drop, the resistors and MIM units at the corner), writes
them to a parameter file (backphasedriver/params), runs the model, and compares its idle
switching frequency with one settled transistor run of the whole driver at the same code.

THD is taken on the load voltage through a 20 kHz AES17 low-pass over whole tone periods after
settling. The noise figure is an estimate from .noise, not a simulation of the switching loop: the
integrator's input-referred spectrum and the thermal noise of Rin, RfbA, RfbB and Rk/2 at the
corner's temperature, taken to the output through their closed-loop gains, A-weighted from 20 Hz to
20 kHz, both polarities. rppd flicker noise is not included.

The lock range is the largest free-running switching-frequency difference between the polarities
that the coupling still holds within the 5 % phase test, found by detuning one polarity's feedback
capacitor.
