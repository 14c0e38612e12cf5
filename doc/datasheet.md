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
holds the trimmed frequency within 284 to 314 kHz for IBIAS from 9 to 12 uA. At slow_hot the bank
is at its low end (code 0) from 10 uA down, so a lower IBIAS lowers the trimmed frequency there;
at fast_cold 12 uA takes the bank to its high end (code 15).

| IBIAS | slow_hot: code, fsw | fast_cold: code, fsw |
|---|---|---|
| 9 uA | 0, 291.24 kHz | 12, 298.17 kHz |
| 10 uA | 0, 299.11 kHz | 14, 296.86 kHz |
| 12 uA | 1, 303.92 kHz | 15, 307.49 kHz |

The 10 uA row is from the CI run of 67a956a, the others from cal runs with IBIAS scaled on the
same circuits (`make cal-ibias`, signoff sim, 2026-12-25).

RST_N is released once VDD and VDDD are within their operating range (Pins). An earlier release
still calibrates, since the search waits for the loop's first edges, but the time to DONE grows by
as much. Halfway up the 10 us ramp (RST_N released at 5 us) it is 133.23 us at slow_hot
(cal_time_early, CI of ed29890) and fails the 150 us limit at slow_cold. After a slower ramp, a
release before the ramp has ended lets the search run at a low supply, and the trim lands high.

## Results

Every figure comes from the clean-clone CI run of commit ed29890 (2026-12-25, the three
configurations SIGNOFF PASS; doc/results/signoff_values.csv and release_values.csv). Views: X is a
transistor run with the core extracted (C only, both polarities) and the other analog blocks as
schematics, S is a schematic run, M is the model with its parameters from block benches at the same
corner, L is the logic in Icarus or its routed netlist.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | View |
|---|---|---|---|---|---|---|
| Idle fsw after calibration, kHz | 276 to 324 (294 to 306 aimed) | 298.99 | 301.05 | 299.11 | 296.86 | X |
| Code chosen | | 6 | 2 | 0 | 14 | X |
| Calibration time after reset release at 20 us, us | <= 150 | 109.53 | 122.39 | 118.23 | 103.69 | X |
| Calibration time after reset release at 5 us, us | <= 150 | | fails the limit | 133.23 | | X |
| Calibration after a 100 us ramp, release at 110 us: fsw, kHz / time, us | 294 to 306 / <= 150 | 298.99 / 73.59 | | 299.11 / 84.01 | | X |
| Idle supply current, logic excluded, mA | <= 1.0 at tt | 0.829 | 0.725 | 0.806 | 0.818 | X |
| Starts, calibrates and locks in phase | 1 | 1 | 1 | 1 | 1 | X |
| Efficiency at a static index of 0.5, % | >= 80 | 90.98 | 90.17 | 88.87 | 92.05 | X |
| Largest leg voltage in eff, V | VDD + 0.8 | 3.98 | 3.37 | 3.34 | 4.21 | X |
| Largest leg voltage in cal, V | VDD + 0.8 | 3.47 | 2.88 | 2.83 | 3.81 | X |
| Integrator phase margin, deg | >= 45 | 61.62 | 65.91 | 66.51 | 54.82 | S |
| Dead time, shorter edge, ns | 2 to 8 | 3.95 | 4.93 | 6.92 | 2.61 | X |
| Comparator delay spread over 30 samples, sigma, ns | <= 0.15 | | 0.1295 | | | S |
| THD, 1 kHz at -6 dBFS, % | <= 0.05 (0.01 stretch) | 0.00313 | 0.00447 | 0.00648 | 0.00199 | M |
| A-weighted output noise, uV | <= 30 (stretch) | 23.69 | 22.58 | 27.34 | 20.55 | M (.noise estimate) |
| Model against transistors, idle fsw, % | <= 5 | 0.66 | 0.04 | 0.30 | 1.15 | M, X |
| Lock range, % of fsw | | 1.48 | 1.64 | 2.02 | 1.25 | M |
| Code with a -6 dBFS tone at reset release | 6 at tt | 6 | | | | X |
| Logic testbench and reset test, failures (Icarus) | 0 | 0 | | | | L |
| Flow violations / worst slack, ns | 0 / >= 0 | 0 / 0.197 | | | | L |

The calibration time at a corner moves by one count of two switching periods (about 7 us) with the
phase of the 19.2 MHz clock against the loop, so each time above is one run's and not the corner's
longest.

Mismatch at slow_cold, 2.7 V, 30 fixed seeds, bank at code 6 (X): every sample starts and locks,
with a gap of at most 0.022 % (limit 0.5 %), an output offset of at most 3.14 mV (limit 20 mV)
and a phase between the polarities of 0.14 to 1.49 %, within half the 5 % of the lock test.

Both stretch rows are met at every corner. The comparator's delay no longer hinges on a ratio of
load devices, so the coupling that holds the mismatch phase could be eased to a noise gain of 4.2,
and the integrator's input pair and mirror were made large for flicker noise.

## Curves

![fsw against code](fsw_code.png)

Idle fsw against the bank code from the model at each corner (lines), with the transistor runs on
the extracted core: the model bench's idle run at the model's code (open) and cal at the
calibrated code (filled). The
band is the 276 to 324 kHz limit. From `make model-sweep` (2026-12-25) and
doc/results/fsw_points.csv, on the parameter files and runs of the CI of 67a956a.

![efficiency against index](efficiency.png)

Efficiency against static modulation index on the extracted core at tt and slow_hot (the
command of `make eff-sweep`, 2026-12-25, on the circuits of 67a956a; doc/results/eff_sweep.log).
At 0.75 and 0.9 the loop stops switching at both corners: those inputs put two to three times
full scale across the bridge as DC. At 0.1 the efficiency is 52.7 and 48.4 %, where the idle
current of the low-noise integrator is a larger share of the supply power.

![THD against level](thd_level.png)

THD of a 1 kHz tone against level from the model at each corner (`make model-sweep`, 2026-12-25, on
the parameter files of the CI of 67a956a). It rises smoothly with level, from 0.0001 to 0.0015 % at
-40 and -30 dBFS to 0.0030 to 0.0070 % at -1 dBFS, slow_hot highest.

![offset over mismatch](offset.png)

Output offset over the 30 mismatch samples at slow_cold (CI run of 2026-12-25, commit 67a956a).

![dead time](dead_time.png)

Dead time of the shorter edge, schematic beside extracted core (`signoff sim signoff/core.toml
core_deadtime` with and without --schematic, 2026-12-23). The schematic carries no wire load, and
the sense chains count on about 30 fF of drawn wiring, so only the extracted core is judged.

## Layout

![core layout](core_layout.png)

The core (comparator, gate driver, output leg and the leg's Schottky clamps to both rails, of one
polarity) is drawn by layout/core.py in a bounding box of 126,630 um2, with zero DRC errors and
an LVS match (signoff/core.toml in the CI run). The comparator's five gain stages lie along one
row under the gate driver, which sets the box's width and leaves most of it empty. The clamps are three 10 x 10 arrays of the kit's Schottky diode
from the output to each rail, beside the leg's nmos and pmos units. They hold the output within
one diode drop of the rails while the load current commutates in dead time.

The rest is still in schematic, and its wire loads are estimated on this floorplan at 0.15 fF a
um, the figure of the drawn core's extraction (VINT 5.36 fF over its 34.8 um Metal2 track, VCM
5.75 fF over 38.0 um). Each polarity is its core (403 x 314 um), the feedback pole's bank of 31
units in a grid about 475 um square at a pitch of 78.5 um, and the integrator, about 150 um
square, at the bank's corner. The two polarities stand side by side, mirrored, with the bias and
the level shifter between them, so that the runs from the pins, the mirrors and the shifter are
the same length to either side: about 1200 um for VCM and HOLD_H, 1000 um for each CODE_H line,
500 um for K and each bias output, 400 um from an input pin to its mute. The bank's top-plate net
F is about 3350 um (six rows joined by a spine, 0.50 pF, 0.2 to 0.35 % of Cfb), carried in the
trim. Each estimate is a grounded capacitor beside the net's driver, with its length in a comment
(cells/driver.spice, polarity.spice, fb_pole.spice and integrator.spice).

## Calibration

In reset the logic holds CODE at 15, with every bank unit on, and HOLD high, with the polarities
coupled through Rh and both inputs switched to VCM. After RST_N rises it waits for two rising edges
of the P polarity's comparator and then tries each bank bit from the MSB. A trial code goes out a
quarter period after a rising edge, where the feedback node crosses its mean, so a bank unit
switched on steps it by little, and the period in which the code goes out is not counted. The
logic then counts 19.2 MHz cycles over two switching periods at a time, back to back. The
threshold is 130 cycles a count (four periods in 260 cycles, 295.4 kHz). A trial's first count
keeps the bit at 127 cycles or less, two cycles of margin for a loop still slowing down after a
slow supply ramp; a later count keeps it at 129 or less. A count that stays above the threshold
by more than a cycle and 1.25 times its last fall drops the bit. The trial's last count (the sixth
for the first trial, which also waits out the start-up, the fourth for the others) decides on its
pair with the count before, at most 260 cycles to keep, where it fell by a cycle at most, and
otherwise on itself less 1.25 times its fall, which bounds what is still to come of a fall that
shrinks to 5/9 or less from one count to the next (a period relaxing with up to 11 us). In the
logic's testbench every f0 is decided right with the period off by up to 5 % at release relaxing
with 5 us, or 2 % relaxing with 15 us, of either sign. With the bank's steps
of 1.016 to 1.031 in frequency the trim lands within 294.3 to 304.5 kHz wherever the bank reaches,
for a search at the operating supply.
Afterwards HOLD falls and DONE rises. Where no rising edge arrives for 1024 clock cycles (53.3 us),
after reset release or during the search, the logic ends the search at code 15 with DONE and FAULT
high, so calibration never hangs.

| Logic figure | Value | Run |
|---|---|---|
| testbench checks | 65,191 passed, 0 failed | logic bench (tb/cal_ctrl_tb.sv, Icarus) |
| reset test, unknown outputs | 14 passed, 0 failed | logic bench (tb/cal_ctrl_reset_tb.sv, Icarus) |
| design after the stock OpenROAD flow | 55 flip-flops on sg13g2_stdcell | make flow on this landing's RTL, 2026-12-25 |
| routing and DRC violations | 0 | make flow, 2026-12-25 |
| worst setup slack, slow / fast Liberty, 5 % derate | 40.97 / 41.62 ns | make flow, 2026-12-25 |
| worst hold slack, slow / fast Liberty, 5 % derate | 0.469 / 0.197 ns | make flow, 2026-12-25 |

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
