# backphasedriver datasheet

backphasedriver is a filterless bridge-tied class-D driver for a 32 ohm earpiece, for the audio
codec of a battery-powered handset, on IHP SG13G2 at 2.7 to 3.6 V and -20 to 85 C. Each polarity
is a self-oscillating loop of a Miller integrator, a continuous-time comparator, a break-before-make
gate driver, an sg13_hv output leg and one feedback pole, with no carrier. A coupling resistor
between the two feedback poles pulls the polarities into frequency and phase, so the idle output is
three-level and the idle current stays low. The loop's own switching frequency, near 300 kHz,
moves with process, so at start-up the on-chip logic counts 19.2 MHz clock cycles over pairs of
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
| IBIAS | current | in | 9 uA | 10 uA | 12 uA | bias reference, drawn from VDD into the pin |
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

The comparator's delay follows its bias current, so IBIAS moves the untrimmed frequency. Calibration
holds the trimmed frequency within 284 to 314 kHz for IBIAS from 9 to 12 uA. At 8 uA the slow_hot
corner ends at code 0, the bank's end, at 278.85 kHz, inside the 276 kHz limit.

| IBIAS | slow_hot: code, fsw | fast_cold: code, fsw |
|---|---|---|
| 8 uA | 0, 278.85 kHz | 9, 292.61 kHz |
| 9 uA | 0, 287.43 kHz | 11, 292.50 kHz |
| 10 uA | 0, 295.03 kHz | 13, 291.67 kHz |
| 12 uA | 2, 291.10 kHz | 15, 298.14 kHz |

The 10 uA row is from the CI run, the others from the cal_ibias bench, a cal run with a second
current source beside the bench's (signoff sim, 2026-12-24).

RST_N may be released as early as halfway up the supply ramp, since the search waits for the
loop's first edges. With RST_N released at 5 us, calibration ends 131.14 us after the release at
slow_hot, the corner where it ends last (cal_early).

## Results

Every figure comes from the clean-clone CI run of 2026-12-24 (commit 8a1614b, `signoff run` on
both configurations) unless it names another run. Views: X is a transistor run with the core
extracted (C only, both polarities) and the other analog blocks as schematics, S is a schematic
run, M is the model with its parameters from block benches at the same corner, L is the logic in
Icarus or its routed netlist.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | View |
|---|---|---|---|---|---|---|
| Idle fsw after calibration, kHz | 276 to 324 | 292.23 | 290.83 | 295.03 | 291.67 | X |
| Code chosen | | 6 | 3 | 0 | 13 | X |
| Calibration time after reset release at 20 us, us | <= 150 | 99.42 | 105.26 | 116.14 | 80.05 | X |
| Calibration time after reset release at 5 us, us | <= 150 | 115.10 (signoff sim) | | 131.14 | | X |
| Idle supply current, logic excluded, mA | <= 1.0 at tt | 0.626 | 0.525 | 0.607 | 0.612 | X |
| Starts, calibrates and locks in phase | 1 | 1 | 1 | 1 | 1 | X |
| Efficiency at a static index of 0.5, % | >= 80 | 91.65 | 91.05 | 89.72 | 92.64 | X |
| Largest leg voltage in eff, V | VDD + 0.8 | 3.92 | 3.34 | 3.30 | 4.21 | X |
| Largest leg voltage in cal, V | VDD + 0.8 | 3.48 | 2.89 | 2.83 | 3.82 | X |
| Integrator phase margin, deg | >= 45 | 63.72 | 70.56 | 66.18 | 59.60 | S |
| Dead time, shorter edge, ns | 2 to 8 | 3.95 | 4.93 | 6.92 | 2.62 | X |
| THD, 1 kHz at -6 dBFS, % | <= 0.05 (0.01 stretch) | 0.00774 | 0.01062 | 0.01388 | 0.00531 | M |
| A-weighted output noise, uV | <= 30 (stretch) | 53.83 | 51.07 | 62.22 | 46.63 | M (.noise estimate) |
| Model against transistors, idle fsw, % | <= 5 | 0.86 | 0.45 | 0.76 | 0.94 | M, X |
| Lock range, % of fsw | | 2.90 | 3.01 | 4.18 | 3.04 | M |
| Code with a -6 dBFS tone at reset release | 6 at tt | 6 | | | | X |
| Logic testbench and reset test, failures | 0 | 0 | | | | L |
| Flow violations / worst slack, ns | 0 / >= 0 | 0 / 0.196 | | | | L |

Mismatch at slow_cold, 2.7 V, 30 fixed seeds, bank at code 6 (X): every sample starts and locks,
with a gap of at most 0.0076 % (limit 0.5 %), an output offset of at most 13.83 mV (limit 20 mV)
and a phase between the polarities of 0.03 to 1.94 %, within half the 5 % of the lock test.

The THD stretch is missed at slow_cold and slow_hot and the noise stretch at every corner. The
coupling that holds the mismatch phase within 2.5 % raises the noise gain to 6.4 and lowers the
loop gain for the differential signal.

## Curves

![fsw against code](fsw_code.png)

Idle fsw against the bank code from the model at each corner (lines), with the transistor runs on
the extracted core at code 6 before calibration (open) and at the calibrated code (filled). The
band is the 276 to 324 kHz limit. From `make model-sweep` and doc/results/fsw_points.csv.

![efficiency against index](efficiency.png)

Efficiency against static modulation index on the extracted core at tt and slow_hot (`make
eff-sweep`, 2026-12-24). At 0.9 at tt and at 0.75 and 0.9 at slow_hot the loop stops switching.
Those inputs put two to three times full scale across the bridge as DC.

![THD against level](thd_level.png)

THD of a 1 kHz tone against level from the model at each corner (`make model-sweep`). With the
first coupling, most of the model's THD at -6 dBFS came from the dead time (at tt 0.00113 % with
the dead time removed from the model, against 0.0038 %). THD falls by two decades between -20 and -30 dBFS
except at fast_cold, whose dead time is shortest; that step was not traced further.

![offset over mismatch](offset.png)

Output offset over the 30 mismatch samples at slow_cold (CI run of 2026-12-24).

![dead time](dead_time.png)

Dead time of the shorter edge, schematic beside extracted core (`signoff sim signoff/core.toml
core_deadtime` with and without --schematic, 2026-12-23). The schematic carries no wire load, and
the sense chains count on about 30 fF of drawn wiring, so only the extracted core is judged.

## Layout

![core layout](core_layout.png)

The core (comparator, gate driver, output leg and the leg's Schottky clamps to both rails, of one
polarity) is drawn by layout/core.py in 77,637 um2, with zero DRC errors and an LVS match
(signoff/core.toml in the CI run). The clamps are three 10 x 10 arrays of the kit's Schottky diode
from the output to each rail, beside the leg's nmos and pmos units. They hold the output within
one diode drop of the rails while the load current commutates in dead time.

## Calibration

After RST_N rises the logic holds CODE at 15, sets HOLD (the polarities coupled through Rh and
both inputs switched to VCM) and waits for two rising edges of the P polarity's comparator. It
then tries each bank bit from the MSB. A trial code goes out a quarter period after a rising edge,
where the feedback node crosses its mean, so a bank unit switched on steps it by little. The logic
counts 19.2 MHz cycles over two switching periods at a time, back to back. A count of at most 132
keeps the bit at once, since counts fall towards their settled value after a change. A count that
stays above the threshold by more than 1.25 times its last fall drops the bit. Otherwise the last
two counts of the trial (six for the first trial, which also waits out the start-up, four for the
others) decide together against 266, four periods at 288.7 kHz, the middle of a code step.
Afterwards HOLD falls and DONE rises. Where no rising
edge arrives for 1024 clock cycles (53.3 us), after reset release or during the search, the logic
ends the search at code 15 with DONE and FAULT high, so calibration never hangs. With no
switching at all, DONE rises 53.4 us after reset release (the logic's testbench).

| Logic figure | Value | Run |
|---|---|---|
| testbench checks | 943 passed, 0 failed | logic bench (tb/cal_ctrl_tb.sv, Icarus) |
| reset test, unknown outputs | 6 passed, 0 failed | logic bench (tb/cal_ctrl_reset_tb.sv, Icarus) |
| design after the stock OpenROAD flow | 55 flip-flops on sg13g2_stdcell, 9,878 um2 at 37 % utilisation | flow bench |
| routing and DRC violations | 0 | flow bench |
| worst setup slack, slow / fast Liberty, 5 % derate | 40.96 / 41.61 ns | flow bench |
| worst hold slack, slow / fast Liberty, 5 % derate | 0.469 / 0.196 ns | flow bench |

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
