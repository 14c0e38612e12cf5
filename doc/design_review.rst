Design review
=============

The plan was reviewed twice, before any circuit existed (R1 to R11) and after the first
whole-driver runs (R12 to R20), each time by reading the requirements, the plan and the measured
figures and working concrete cases by hand. The first landing was then read against the revised
plan and measured again, which gave the repairs V1 to V13. Case S1 came from a second reading of the
plan. The drawn core was then measured again (W1 to W8) and the revised plan read once more (R21 to
R25). After every row of the specification stood, the landing was measured a fourth time (Y1 to
Y6) and the revised plan read again (R26 to R31). The rows Y5, R27 and R28 give the runs of the
landing that rebuilt the comparator and eased the coupling, whose clean-clone CI run is of commit
1928a32. The landing that centred the trim was measured a fifth time (Z1 to Z5); those rows and
R30 give the runs of the landing that holds the trim under drift at reset release, with codec
source impedances and estimated wire loads, whose clean-clone CI run is of commit 67a956a; the
CI of ed29890 ran the same circuits with cal stopped after DONE and three configurations at once
(R30). Every finding below held for the plan as it then stood. Z6 corrects the datasheet's
operating conditions. The table gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it.

Severity is high where a binding row fails or the part can misbehave in use, medium where a row is
met without its margin or a budget is exceeded, and low where only a test or a record is missing.
Figures name the run that made them. "signoff sim" runs were made on 2026-12-22 to 2026-12-25 at
one thread a run with the configuration signoff/backphasedriver.toml unless another is named, with
the core extracted in both polarities. Runs of 2026-12-23 are on the previous landing's circuits;
the W and R21 to R25 rows give runs of 2026-12-24 on this landing's circuits, and "CI" there is the
clean-clone run of commit 8a1614b.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Rk = 1 Mohm gives about 2 % coupling, a lock range near +/-0.7 % of fsw: 1 ns of P-N
       delay skew never locks, and an anti-phase start stays anti-phase.
     - high
     - Rk = 100 k total, an equal dummy load on CMP of N.
     - mc_lock and mc_gap rows, 30 samples at slow_cold: all 30 lock (signoff sim mc --samples
       30, 5 ns step cap, 2026-12-23), gap at most 0.0063 %, phase at most 4.92 % (sample 25, near
       the 5 % of the lock test, so the coupling's margin against mismatch is thin there). The
       antiphase bench (300 kHz drive in anti-phase from 12 to 45 us, then idle, judged after
       140 us of 200 us) locks at
       every corner (signoff sim antiphase at tt, slow_cold, slow_hot, fast_cold, 2026-12-23):
       phase 0.036, 0.074, 0.213 and 0.025 %, gap at most 0.0033 %. The lock range from the model
       bench (one polarity's Cfb detuned, anti-phase start, locked while the phase stays under 5 %,
       signoff sim model at each corner, 2026-12-23) is 1.45, 2.47, 3.66 and 1.46 % of fsw at tt,
       slow_cold, slow_hot and fast_cold. Each of the 30 mc phases of the clean-clone CI run of
       2026-12-23, mapped through the model's phase against detuning at slow_cold
       (python -m backphasedriver.model --params backphasedriver/params/slow_cold.json --lock),
       gives a free-running P-N difference; their RMS is 0.61 %, so 3 sigma is 1.83 % against the
       2.47 % lock range, 1.35 times and not the 3 times asked for. The worst sample (25) sits at
       2.39 %, 97 % of the range. The margin was not met then: W1 carries the repair. With the
       stronger coupling of W1 the model's lock range is 2.90, 3.01, 4.18 and 3.04 % (model bench in
       the CI run of 2026-12-24), and the same 30 seeds read a phase of at most 1.94 %.
   * - R2
     - A HOLD short between F_P and F_N opens the differential loop: 2 to 3 mV of offset
       difference gives about 1 V of differential DC, and the search over-trims.
     - high
     - HOLD adds Rh = 15 k across Rk, never a short.
     - hold_dc_mv from the cal post script. cal over six mismatch samples at slow_cold (signoff
       sim cal --corner slow_cold --samples 6, 2026-12-23): F_P - F_N under HOLD -3.35 to +1.42 mV
       gives hold_dc_mv 0.82 to 53.9 mV, about 16 times, against about 1 V with a short; every
       sample chose code 3, the nominal run's code (see R18).
   * - R3
     - Floating bank plates ride at VCM and dump charge into F when switched, so the count after
       two periods reads 290 to 320 instead of about 250.
     - high
     - Reset code 15 (every unit on through the ramp), code changes at a rising SENSE edge only,
       counts that end a trial only when conclusive.
     - The Icarus testbench checks the reset code and the edge rule; the cal run prints every
       count with F. cal at slow_cold (signoff sim, 2026-12-23): counts 467, 336, 293, 266, 257,
       269, 263 at codes 8, 8, 4, 2, 2, 3, 3; F_P's mean stays at 1349.0 to 1349.6 mV through every
       code change and its swing falls from 286 to 164 mV as the loop settles.
   * - R4
     - With Rk the gain is 2.2, not 2: full scale at 0.455 V, THD tone 10 % hot.
     - medium
     - Rin = 200 k against the differential transresistance of 400 k.
     - eff at tt (first landing): mean OUTP - OUTN 1.680 V for 0.825 V in, a gain of 2.037.
       With the coupling of W1, Rin = 368 k against 735 k (model bench passives at tt), eff at tt
       in the CI run of 2026-12-24: 1.647 V for 0.825 V in, a gain of 1.997.
   * - R5
     - The first-harmonic phase condition and the relay solution give 328 and 301 kHz.
     - medium
     - Size from T^2 ~ 48 tau td only.
     - C0 from measured td (cells/fb_pole.spice); model_fsw row once the model exists.
   * - R6
     - The td budget counted the integrator twice; at 68.5 ns typical calibrates to code 0.
     - high
     - One td budget at tt: comparator 28, driver and leg 10 ns, integrator 0.5 deg.
     - comparator_delay, core_delay and integrator_ac at each corner (README).
   * - R7
     - td spreads +35 to 40 % at slow_hot, outside what the bank absorbs.
     - high
     - Driver and leg kept short; comparator delay set by its bias current (see R12, R18).
     - Untrimmed fsw and td per corner and crossing in the README (signoff sim mc and block
       benches, 2026-12-23): untrimmed fsw at code 6 from 256.12 kHz (slow_hot) to 340.21 kHz
       (fast_cold), td 28.53 to 32.21 ns; fsw_idle row: trimmed 290.18 to 296.11 kHz at the
       corners (signoff run, 2026-12-23).
   * - R8
     - Offset budget short of 3 sigma at a DC noise gain of about 5.
     - medium
     - Integrator offset sigma at most 0.8 mV.
     - integrator_offset over 30 seeds at tt: 0.57 mV (first landing); offset row, mc at
       slow_cold: at most 10.85 mV over 30 samples (signoff sim, 2026-12-23).
   * - R9
     - Noise over 30 uV A-weighted at the worst corner.
     - low
     - Integrator at most 40 nV/rtHz A-weighted, resistor noise with Rk at 85 C.
     - noise stretch row (model bench, signoff sim model at each corner, 2026-12-23): 37.60,
       35.57, 43.49 and 32.57 uV at tt, slow_cold, slow_hot and fast_cold, a .noise estimate,
       missed at every corner and printed unmet (pending list). At tt the integrator gives
       24.2 uV, Rin 18.2, RfbB 19.3, Rk/2 9.1 and RfbA 6.4 uV, so the resistors together exceed
       the amplifier; the plan's hand estimate for the first cut was about 43 uV. With the coupling
       of W1 (noise gain 6.4): 53.83, 51.07, 62.22 and 46.63 uV (CI run of 2026-12-24), see R21.
   * - R10
     - Device voltage above the hv rating: the off device sees VDD plus a diode drop in dead time.
     - medium
     - Every device on a VDD-level net is sg13_hv; the budget is one diode drop (0.8 V) beyond each
       rail; cal and eff print vmax_v and tover_ns.
     - vmax_v in cal and eff at every corner; see V7. Met at every corner since the clamps of W2
       and R23.
   * - R11
     - CI run time over the limit on 2 cores.
     - medium
     - Per-run budgets; faults aimed at short benches.
     - The signoff run of 2026-12-23 took 56.7 min of wall time and 348 CPU-minutes on 8 cores,
       over the 30 min aimed at: run_budget stays on the pending list with its attempts in the
       design notes; see R15 and V6.
   * - R12
     - The passive corner dominated the spread: tt, code 6, 289.3 kHz; wcs rppd and cap_cmim
       alone 219.1 kHz; calibration ended at code 0 (slow_hot) and 15 (fast_cold).
     - high
     - The comparator's delay is set by its bias current (three low-swing gain stages and a
       current-starved stage) instead of a MIM integrating gm S t; C0 raised to 150 pF.
     - One-change table in the design notes (mc, code 6, no mismatch): wcs passives -14.0 % before,
       -11.4 % after; bcs +17.9 % before, +13.3 % after. Delay goes as slope^-0.1
       (comparator_delay at 0.1, 0.2, 0.4 V/us: 27.77, 25.58, 23.94 ns).
   * - R13
     - mc was read before the loop settled: tt code 5 read 301.5 kHz at 80 us and 308.3 kHz settled.
     - medium
     - mc and eff run to 170 us and judge only edges after 120 us; a run with fewer than ten
       periods there fails.
     - Period error per 10 us window at tt, code 6: +9.7, +2.5, +0.65, +0.17, +0.05 % from 45 us
       (200 us runs, design notes).
   * - R14
     - A -6 dBFS tone near its peak at reset release lowers the loop's fsw to about 0.75 of idle
       under HOLD, every trial bit is dropped and idle runs near 350 kHz.
     - high
     - Both Rin are switched from the input pins to VCM while HOLD_H is high (hv transmission
       gates, 181 to 327 ohm in series and 840 ohm to VCM at slow_cold); the mute moves fsw by
       0.002 % and the gain by 0.07 % at tt.
     - cal_tone bench and its row cal_tone_code at tt: code 6, the idle run's code, in 138.3 us
       (signoff sim, 2026-12-23, extracted core).
   * - R15
     - `tran 2n` capped every step at 2 ns: cal 13.0 min, mc 4.7 min a sample, CI 27.5 min wall
       for three benches.
     - medium
     - The step cap is 10 ns in mc, eff and antiphase, 20 ns in cal, with itl4 = 100; truncation
       error sets the step at the edges.
     - mc at tt, 20 ns against 2 ns on the same cells: 342.39 against 342.47 kHz (0.02 %), idle
       0.5638 against 0.5640 mA. Two mismatch samples at slow_cold, 10 ns against 5 ns: fsw within
       0.04 %, offset within 0.03 mV (design notes). mc's cap is 5 ns since 2026-12-23: at 10 ns
       one sample in 30 stopped on a Newton failure at ibias. With the plain-diode comparator
       (2026-12-25) 10 and 20 ns ran, but read the phase up to 0.08 % lower, so 5 ns stays.
   * - R16
     - Keeping a bit while the count is at most 256 ends at the largest code at or above 300 kHz,
       so slow corners' steep steps trim to 321 to 327 kHz.
     - high
     - A bit is kept while the count is at most 266 cycles. That was meant as the middle of a
       code step but sat at its bottom for the built bank's smaller steps, and Y1 replaced it.
     - Icarus testbench; cal at every corner (fsw_idle row).
   * - R17
     - A fixed skip cannot both settle and fit in 150 us at slow_hot.
     - high
     - Counts run back to back after a code change; a bit is decided when the count lies further
       from 266 than half the last change plus one cycle, or when two counts agree within one
       cycle, with at most three counts on the first trial and two on later ones.
     - Icarus testbench (settling constants 0.3, 4 and 9 us, overshoot 2 and 7 %); the cal bench
       prints every count; cal_time row.
   * - R18
     - Codes 2 to 13 cannot absorb a tau x td spread of 0.735 to 1.348 of tt inside a +/-30 % bank.
     - high
     - A frequency margin instead (284 to 314 kHz at every corner and crossing), C0 near code 6,
       slow_hot td within 1.2 x fast_cold td.
     - Block benches: slow_hot td / fast_cold td 1.01. cal on the extracted core (signoff run,
       2026-12-23): codes 6, 3, 1 and 13 at tt, slow_cold, slow_hot and fast_cold, trimmed fsw
       290.18 to 296.11 kHz; at the four crossings (signoff sim tests/crossings.toml cal,
       2026-12-23) codes 2, 11, 11 and 2, trimmed fsw 292.39 to 298.44 kHz; all inside 284 to
       314 kHz, with codes 1 to 13 of 0 to 15 used. cal over six mismatch samples at slow_cold
       chose code 3 every time, at 291.71 to 297.55 kHz.
   * - R19
     - cal read fsw_idle before DONE at slow_hot, partly at the last trial's code under HOLD.
     - high
     - Idle figures only from edges later than DONE plus 50 us (five settling constants of 9.8 us
       measured after DONE), at least ten periods, else every edge figure is nan and the rows fail.
     - backphasedriver.fsw --settle-us and its tests; cal run length 260 us.
   * - R20
     - An analog clock with 1 ns edges holds cal near 2 ns a step.
     - medium
     - The 19.2 MHz clock is a d_osc digital source.
     - cal at tt: 143,151 time points in 260 us, about 29 a clock period, the same density as a
       run with no logic, so the loop's edges set the step.
   * - S1
     - An input tone at reset release makes calibration choose the wrong code (the same case as R14).
     - high
     - As R14.
     - cal_tone at tt.
   * - V1
     - The bank was used end to end: code 0 at slow_hot, 15 at fast_cold, no reach left.
     - high
     - As R12 and R18.
     - The cal runs at every corner (codes in the README) and the bank-end figures in the
       design notes.
   * - V2
     - The spread came from the passives, and the comparator's delay followed its MIM load and the
       VINT slope.
     - high
     - As R12.
     - One-change table in the design notes.
   * - V3
     - mc was measured before the loop settled, and so was the README's untrimmed fsw.
     - medium
     - As R13; the untrimmed fsw in the README comes from settled runs.
     - mc post with --after-us 120; the README's untrimmed column from mc at every corner and
       crossing (signoff sim, 2026-12-23): tt 296.42 kHz at code 6, against 296.11 kHz trimmed at
       the same code in cal.
   * - V4
     - The search decided at the bottom of a code step, could count before a step settled, and the
       cal window opened before DONE; the analog clock held cal near 2 ns a step.
     - high
     - As R16, R17, R19 and R20.
     - Icarus testbench; cal at every corner.
   * - V5
     - An input signal at reset release biased the search.
     - high
     - As R14.
     - cal_tone at tt.
   * - V6
     - cal 13.0 min, mc 4.7 min a sample, eff 4.6 min; CI 27.5 min wall and 196 CPU-min.
     - medium
     - As R15.
     - Run times in the README: the signoff run of 2026-12-23 took 56.7 min and 348 CPU-minutes
       on 8 cores; run_budget on the pending list.
   * - V7
     - vmax_v in eff exceeded VDD by 1.36 to 1.41 V at every corner, more than a diode drop.
     - medium
     - Traced at tt: the term is the Vds of the off leg device while the load current commutates
       at a dead time; the output sits at one diode drop (0.80 V) for the dead time, and the excess
       is a spike of 0.5 to 1 ns at each commutated edge. Cause, found on one leg NMOS alone: the
       kit's hv junction card linearises the body diode above about 2 mA, so in simulation the
       diode carries almost none of the 55 mA and the off device's channel clamps in reverse
       conduction, with a Vgs overshoot while the pin slews at about 5 V/ns. No fix is taken: a
       slower turn-off edge made it worse (4.99 V), and a pin capacitor would need about 40 pF a
       pin (still -0.86 V on the single device) and answer the model card rather than the circuit.
       The kit's Schottky diode (schottky_nbl1, Nx = 300) from VSS to the pin clamps the single
       device at -0.60 V. Built as clamps from each output to each rail and drawn with the core,
       it brings eff vmax within VDD + 0.8 V at every corner (4.31 V at fast_cold), but mismatch
       sample 25 then crosses the 5 % lock test (5.05 %), so the clamps wait for a stronger
       coupling and are not merged.
     - eff at tt, eff.raw read edge by edge, and the single-device scratch decks (design notes);
       signoff run of both configurations with the clamps (2026-12-23, design notes); the
       device_voltage item on the pending list with its figure.
   * - V8
     - backphasedriver/sim.py rebuilt signoff's corner header, a runner of the project's own.
     - low
     - Removed; make typ, corners, mc, blocks and core call signoff sim.
     - Makefile.
   * - V9
     - Schematics carried junction areas only on the leg and no wire loads; the pending list named
       an issue number and lacked the specification's faults.
     - medium
     - The kit's sg13_hv models compute ad, as, pd and ps from w and ng when as = 0, so every
       device has junction areas; the leg keeps its drawn figures. The core is drawn and
       simulated extracted, which carries the wire loads of GP, GN, OUT and CMP (3,951 fF in all).
       No wire load is modelled on VINT and F: a few tens of fF there sit beside Cint (5 pF) and Cfb
       (98 to 188 pF), under 1 %. The pending list names no issue and lists the four planted faults.
     - Extracted core in every whole-driver bench; signoff/pending.
   * - V10
     - The review table and documents were spread over docs/.
     - low
     - doc/ is the one documentation folder; this table is doc/design_review.rst.
     - This file.
   * - V11
     - Cells and benches opened with summaries and sent the reader to the plan.
     - low
     - Cells open with .subckt and benches with their title line; comments are labels and reasons.
     - Reading each cell and bench.
   * - V12
     - backphasedriver.fsw's tests lacked a missing and a garbled raw file and the worst-of picks
       in both orders.
     - low
     - Added, with the idle window after DONE.
     - tests/test_fsw.py.
   * - V13
     - antiphase at tt stopped with 'timestep too small' at 13.7 us on the integrator's probe node.
     - medium
     - With the step cap at 10 to 20 ns and itl4 = 100 the run completes. At slow_hot a 120 us run
       read locked = 0 while the loop was still settling (design notes): the run is now 200 us,
       judged after 140 us.
     - antiphase at every corner (signoff sim, 2026-12-23): locked, phase at most 0.213 %, gap at
       most 0.0033 % over the final ten periods.
   * - W1
     - mc at slow_cold, code 6: the worst phase is 4.92 % (sample 25) against the 5 % of the lock
       test, and 5.05 % with the Schottky clamps; rerun to 330 us it settles at 4.963 %.
     - high
     - The spread was taken apart first. The comparator's averaged delay spreads by 0.39 ns sigma
       at slow_cold (comparator_delay, 20 samples), the whole of what the phases imply, and with the
       mismatch left in one group of devices at a time the gain-stage loads give 0.38 ns rms and the
       output pair 0.26 ns. The same loads at four times their area read 0.448 ns and lengthened the
       delay by 10 %, and with the output pair also enlarged 0.434 ns and 26 to 30 % (design notes),
       so the margin was bought with coupling: Rk/2 = 22 k, RfbA = 75 k, RfbB = 150 k and
       Rin = 368 k, so (RfbA || RfbB)/(Rk/2) = 2.3, the gain stays 2 and the noise gain is 6.4.
       The free-running spread with Rk open was read on samples 25, 9 and 27 only (0.73, 0.30 and
       0.24 %), since the bridge load still couples the polarities there and each run took about
       22 min; the 30 seeds were not run that way.
     - mc_phase, the project's own row (at most 2.5 % over the 30 samples at slow_cold): worst
       1.94 % (sample 25), then 1.52, 1.37 and 1.10 % (samples 9, 27, 16), in the CI run of
       2026-12-24 (commit 8a1614b).
       Sample 25 on signoff's deck with the clamps and the per-finger leg (ngspice, 2026-12-24):
       2.26 % at Rk/2 = 25 k, 1.97 % at 22 k, 1.77 % at 20 k, 1.96 % with the lower RfbA.
   * - W2
     - The leg written as one instance of 260 or 900 fingers linearises its body diode above the
       kit's IMAX: 55 mA reads -11.93 V as one instance against -0.97 V per finger.
     - high
     - Each leg device is one line with ng = 1 and m equal to its finger count and each finger's
       junction areas, in cells/output_leg.spice and in the merged extraction
       (backphasedriver.fingers). Then the clamps (R23).
     - eff at tt with the per-finger leg and no clamps (signoff sim, 2026-12-24): vmax 4.21 V,
       91.95 %. With the clamps, in the CI run of 2026-12-24, eff reads 3.92, 3.34, 3.30 and
       4.21 V and cal 3.48, 2.89, 2.83 and 3.82 V at tt, slow_cold, slow_hot and fast_cold, within
       VDD + 0.8 V at each. device_voltage is off the pending list.
   * - W3
     - mc's 30 samples take about 300 of CI's 437 CPU-minutes.
     - medium
     - The dummy level shifter on CMPN is now the down-shifter's input pair alone (339 against
       388 s of analysis for mc at tt, figures within 0.03 mV and 0.002 kHz). mc ends at 140 us and
       eff at 140 us, from the settling of phase, offset and efficiency with the stronger coupling.
       The stops that name ibias were traced to Newton failures at the comparators' edges, so the
       bias cell stays and mc keeps its 5 ns cap; trap, trtol = 10, a 10 ns cap and an RC bias
       filter were measured and not taken (design notes).
     - The CI run of 2026-12-24 (commit 8a1614b) took 43.8 min of wall time and 299 CPU-minutes
       on 8 cores (76.7 min and 545 CPU-minutes on 2026-12-23); an mc sample took 6 to 7 min with
       eight runs side by side. The run of commit 85287ac took 56.7 min and 389 CPU-minutes for
       the same simulations. run_budget stays on the pending list.
   * - W4
     - RST_N released at 5 us, during the supply ramp: DONE 154.7 us after release (limit 150 us).
     - high
     - The search counts two periods at a time, back to back, keeps a bit on one count at or below
       the threshold, and puts each trial code out a quarter period after the edge, where a unit
       switched on steps F by little. The benches release RST_N at t_release; cal_early releases
       it at 5 us, before the supplies are in range (Z6).
     - cal_time_early, the project's own row at slow_hot: 131.14 us in the CI run of 2026-12-24, and
       115.10 us at tt (signoff sim). DONE comes last at slow_cold, where this release fails the
       limit. cal_time_margin, the project's own row of 135 us at every corner: 99.42, 105.26,
       116.14 and 80.05 us at tt, slow_cold, slow_hot and fast_cold (CI). The logic testbench passes
       943 checks, with start-up cases whose loop starts 15 and 30 us after release.
   * - W5
     - IBIAS -20 % at slow_hot ends at code 0 and +20 % at fast_cold at code 15: the bank is used up.
     - medium
     - The datasheet's operating conditions give the IBIAS range over which calibration holds the
       aimed 284 to 314 kHz.
     - cal_ibias, the cal deck with a second current source beside the bench's (signoff sim,
       2026-12-24): at slow_hot 8, 9 and 12 uA end at codes 0, 0 and 2 and 278.85, 287.43
       and 291.10 kHz; at fast_cold at codes 9, 11 and 15 and 292.61, 292.50 and 298.14 kHz. The
       aimed 284 to 314 kHz holds from 9 to 12 uA, and 8 uA at slow_hot stays inside the 276 kHz
       limit at the bank's end.
       On the circuits of 1928a32 (signoff sim cal --at ibias_scale=0.9,1.2, 2026-12-24): slow_hot
       at codes 0 and 1 and 288.99 and 301.53 kHz, fast_cold at codes 11 and 15 and 300.95 and
       304.57 kHz; 8 uA was not run. On the circuits of 67a956a (make cal-ibias's command,
       2026-12-25): slow_hot at codes 0 and 1 and 291.24 and 303.92 kHz, fast_cold at codes 12
       and 15 and 298.17 and 307.49 kHz.
   * - W6
     - cells/integrator.spice holds a 0 V source in its output path as the AC bench's probe.
     - low
     - The integrator brings out its amplifier output (VO) beside VINT, the polarity joins them, and
       the AC bench breaks the loop between them with its own source.
     - integrator_ac on the schematic before and after the move, with the first coupling
       (signoff sim, 2026-12-24): 64.72, 71.547, 67.139 and 60.652 deg at tt, slow_cold, slow_hot
       and fast_cold, both times. With RfbB now 150 k in the bench: 63.72, 70.56, 66.18 and
       59.60 deg (CI).
   * - W7
     - backphasedriver/fsw.py opens with a usage summary and points at plan findings; the plan's
       run budgets were never near the measured run times.
     - low
     - The summary and the references are gone; the README gives the run times measured here.
     - Reading the file; the README.
   * - W8
     - On a clean clone, make typ took 16.2 min, the README's fsw command fails in a fresh shell
       without the venv, and the idle run prints an efficiency of 2.4e-13 %.
     - low
     - The README's commands call .venv/bin/python and give make typ's run time. fsw.py prints an
       efficiency only where the mean voltage across the load is at least 5 % of VDD.
     - make typ in this checkout (2026-12-24): 639 s of wall time, with seven other runs on the
       machine. In a fresh shell with an empty HOME the README's fsw and model commands ran as
       typed on its run/typ.raw, and the idle run printed no efficiency.
   * - R21
     - The noise gain with the T network is NG = 3 + 2c, 5 for the first cut, not 3.
     - low
     - With the lower RfbA the noise gain is 1 + RfbA/(Rk/2) + Rt/Rin = 6.4 at c = 2.3, where equal
       resistors would give 7.5. The model's .noise estimate decides.
     - Model bench at each corner: 53.83, 51.07, 62.22 and 46.63 uV at tt, slow_cold, slow_hot
       and fast_cold (CI), of which RfbB gives 33.3 uV at slow_cold; the noise stretch row stays
       printed unmet.
   * - R22
     - At NG = 7 the worst offset of 30 samples scales to about 15 mV.
     - medium
     - The lower RfbA keeps NG at 6.4. The integrator's offset sigma is 0.545 mV at slow_cold (30
       samples, integrator_offset), within the 0.55 mV asked for at NG = 7, and 0.569 to 0.592 mV at
       the other corners, within 0.60 mV, the same margin at NG = 6.4.
     - offset row: at most 13.83 mV over the 30 samples (sample 1, CI), against 10.85 mV at NG = 5.
   * - R23
     - Per-finger diodes alone give about 4.65 V at fast_cold against 4.4 V.
     - high
     - Three 10 x 10 Schottky arrays from each output to each rail, drawn with the core (77,637 um2
       against 65,323), extracted as drawn but for the clamps, whose lines the Makefile puts back.
     - signoff run signoff/core.toml: SIGNOFF PASS in the CI run of 2026-12-24 (DRC 0, LVS match,
       dead time 2.62 to 7.04 ns, both planted faults caught). vmax as in W2.
   * - R24
     - Halving Rk/2 leaves no margin with clamps, and scaling the feedback resistors needs Rk to
       scale too.
     - medium
     - Rk was sized from a sweep on the worst sample with the clamps and the per-finger leg in
       place (W1), and RfbA and RfbB moved apart at the same RfbA || RfbB, so tau stays, the
       coupling ratio is 2.3 and Rin rises to 368 k for the gain of 2. C0 was centred again: units
       of 64.5 um put tt's code 6 at 292.2 kHz, mid-way in its decision band.
     - mc phases (W1); cal at every corner and crossing: tt code 6 at 292.23 kHz, slow_cold 3,
       slow_hot 0 and fast_cold 13 at 290.83 to 295.03 kHz (CI); the four crossings at 288.91 to
       294.44 kHz (signoff sim tests/crossings.toml cal, 2026-12-24).
   * - R25
     - Thirty minutes of CI needs about 240 CPU-minutes.
     - medium
     - The levers of W3, each measured. An mc sample at slow_cold still takes 7 to 8 CPU-minutes.
     - The CI run of 2026-12-24 (commit 8a1614b) took 43.8 min of wall time and 299 CPU-minutes
       on 8 cores (76.7 min and 545 CPU-minutes on 2026-12-23); an mc sample took 6 to 7 min with
       eight runs side by side. The run of commit 85287ac took 56.7 min and 389 CPU-minutes for
       the same simulations.
   * - Y1
     - LIMIT = 266 keeps the largest code at or above 288.7 kHz, so with the built steps of 1.016
       to 1.032 every trim lands 0.6 to 3.8 % below 300 kHz and none above (CI of 8a1614b:
       290.83 to 295.03 kHz, slow_hot at code 0).
     - medium
     - LIMIT = 260 cycles (295.4 kHz), chosen from the testbench's sweep, where 258 and 259
       trimmed 306.4 kHz after a wrong drop under overshoot and 261 trimmed 293.3 kHz. Bank units
       of 62 um (C0 128 pF) put the corners' span of 1.78 in the middle of the bank.
     - fsw_trim, the project's row of 294 to 306 kHz at every corner: codes 7, 3, 1 and 14 at
       297.64, 303.03, 298.58 and 298.51 kHz at tt, slow_cold, slow_hot and fast_cold (signoff
       sim cal, 2026-12-24). The crossings (make crossings): codes 3, 13, 11 and 3 at 296.34,
       295.23, 300.73 and 298.56 kHz at slow_cold_high, fast_hot_low, slow_hot_bcs and
       fast_cold_wcs. IBIAS (make cal-ibias): at slow_hot 9 and 12 uA end at codes 0 and 3 and
       299.57 and 295.42 kHz, at fast_cold at codes 12 and 15 and 298.99 and 310.45 kHz, inside
       284 to 314 kHz.
       On the rebuilt comparator and eased coupling (CI of 1928a32): codes 6, 2, 0 and 13 at
       296.40, 298.58, 296.82 and 299.21 kHz, slow_hot on the bank's end (design notes, R27).
       On the circuits of 67a956a (CI): codes 6, 2, 0 and 14 at 298.99, 301.05, 299.11 and
       296.86 kHz; the crossings (signoff sim, 2026-12-25) at codes 2, 11, 10 and 3 and 299.27,
       297.53, 296.56 and 296.53 kHz.
   * - Y2
     - With the code applied a quarter period late and no overshoot, bit 2 is kept on one count
       of 132 cycles that ran partly at the old code, against a settled 268.1.
     - medium
     - A state in which the trial code goes out. The trial's first count starts at the next
       rising edge after it, so no count runs at two codes, for one period more a trial.
     - Icarus testbench (faults: count started when the code goes out, 3449 failures).
       cal_time_early at slow_hot: 124.16 us after a release at 5 us (signoff sim cal,
       2026-12-24), against 131.14 us in the CI of 8a1614b. cal_time_margin: 103.23 to 113.28 us.
   * - Y3
     - The logic testbench cannot see a wrong trim: its loop model switched Cfb at the next half
       period, it compared codes against its own copy of 266, and 4 of 16 one-line RTL faults
       passed.
     - medium
     - The loop model switches Cfb with the code and carries the start-up excess across a change.
       Sweeps of f0 from 236 to 380 kHz in 0.5 kHz steps, settled, with a decaying overshoot and
       with a late start, judge the trimmed fsw against 276 to 324 and 294 to 306 kHz and the time
       against its limit. Cases beyond the bank's reach and 16 start-up cases are listed misses.
     - logic bench: the trim lands inside 294 to 306 kHz for f0 of 249.5 to 361.0 kHz in each
       sweep and inside 276 to 324 kHz for all 289. The faults '<' for '<=' in the two keep rules,
       REACH_Q = 0, the edge from the first synchroniser stage and LIMIT off by 2 or 3 cycles
       fail 38 to 424 checks each (scratch copies, 2026-12-24).
   * - Y4
     - A reset after DONE runs the live loop with the inputs connected at code 15 until the search
       starts.
     - medium
     - Reset holds HOLD high as well as CODE = 15, and the level shifter's HOLD_H presets high
       with the bank's CODE_H. The unmute ramp belongs to the shutdown mode, not built yet.
     - The reset test checks HOLD = 1 in reset and at once after DONE. make cal-reset (a 2 us
       reset at 150 us, tt, 2026-12-24): code 7 before and after, DONE 54.14 us after the second
       release, 297.64 kHz and locked.
       On the circuits of 1928a32: code 6 before and after, DONE 59.77 us after the second
       release, 296.40 kHz and locked (make cal-reset, 2026-12-24). On the circuits of 67a956a:
       code 6 before and after, DONE 66.17 us after the second release, 298.99 kHz and locked
       (make cal-reset's command, 2026-12-25).
   * - Y5
     - The lock margin was bought with the audio: c = 2.3, NG 6.4, noise 46.6 to 62.2 uV and THD
       0.0106 and 0.0139 % at slow_cold and slow_hot against the stretch rows.
     - medium
     - A comparator with plain diode loads in five gain stages, its starved stage's sources
       steered to the far rail between edges and every bias mirror at l = 4u, drawn in the core
       (DRC, LVS and extraction clean). Its averaged delay spreads 0.129 ns sigma, against
       0.446 ns. comparator_delay caps its step at 2 ns, which cured the NaN stops. The coupling
       then eased to c = 0.8 with every loop resistor at 1/1.5 and Cfb and Cint times 1.5
       (NG 4.2), and the integrator's amplifier noise halved (R28).
     - comparator_spread, the project's row (0.15 ns sigma, 30 samples at slow_cold): 0.129 ns
       (signoff sim comparator_delay --samples 30, 2026-12-24). mc_phase, offset, thd_stretch
       and noise in the CI run named in the README. Design notes: the noise attempts.
   * - Y6
     - Six one-line faults in the model pass every test, a 40 ns step silently reads 6.53 % THD,
       --tone 3000 ends in a traceback, the THD curve steps 20 to 240 times where dead-time
       distortion switches on, and THD is taken at code 6.
     - medium
     - Known-answer tests for the A-weighting, the five noise gains, the white-noise total, the
       loop with its pole against the exact square-wave period (292.03 kHz), a leg with a fixed
       current and the signal gain. The sample rate is derived from the step, bad arguments give
       one error line, the node in dead time slews with the load current and clamps a diode drop
       beyond the rail, and the model finds the code with the logic's rule and LIMIT.
     - tests/test_model.py: each of nine one-line faults fails at least one test (scratch copies,
       2026-12-24). doc/thd_level.png from make model-sweep. The model bench's THD and noise at
       the calibrated code (README).
   * - R26
     - Disabled at 85 C, each Schottky clamp to VDD leaks about 197 uA.
     - high
     - Not built yet: the shutdown mode chooses the clamps again against its supply current and
       the one-diode-drop budget.
     - None yet.
   * - R27
     - A comparator delay set by passives moves td by +7.9 and -8.3 % and needs a Cfb span of
       2.08 against 1.94.
     - medium
     - The delay stays set by bias current in the new comparator. It follows VDD less than the
       first one did, so the corners need a span of 1.84, and slow_hot trims at code 0, the
       bank's end, 2.8 kHz above the trim row's 294 kHz (design notes).
     - comparator_delay at four corners on the schematic: 25.76, 22.69, 23.93 and 26.37 ns at
       tt, slow_cold, slow_hot and fast_cold against 25.58, 21.57, 22.90 and 27.04 (signoff sim,
       2026-12-24). fsw_trim at every corner in CI.
   * - R28
     - Relaxing c alone cannot reach 30 uV at 85 C: 62.2 uV is 50.4 uV of resistors and 36.5 uV
       of integrator; c = 1 gives 41.8 uV and c = 0.5 33.7 uV.
     - low (stretch)
     - Three recorded attempts: c = 1 alone (41.79 uV at slow_hot), the integrator's amplifier
       at 17.0 nV/rtHz in place of 35.5 (a 900 um2 pair side, 100 uA more a polarity), then
       c = 0.8 with the loop resistors at 1/1.5 and Cfb and Cint times 1.5 (about 126,000 um2
       more MIM over both polarities). The idle current rose to 0.83 mA at tt.
     - The model bench at each corner: 23.69, 22.58, 27.34 and 20.55 uV at tt, slow_cold,
       slow_hot and fast_cold (signoff sim model, 2026-12-24), and the noise row in CI.
   * - R29
     - One bank cannot serve a stereo pair's two targets.
     - medium
     - Not built yet: a C0 a channel when the stereo pair is built.
     - None yet.
   * - R30
     - CI's wall time varies by a third between runs of the same simulations.
     - low
     - The README counts the iterations of one mc sample at slow_cold and the CPU-minutes of each
       configuration, which make test measures with GNU time. After the hand-in run of 6401edc
       passed 120 min on a machine slower per iteration, the cal and cal_tone runs stop after
       DONE, and the rows whose long runs came last in signoff's order stand in
       signoff/release.toml, which make test runs beside the other configurations, with the unit
       tests and the logic testbench (design notes, CI's wall time).
     - CI of ed29890: an mc sample at slow_cold, code 6, takes 222,990 to 248,374 iterations, as
       in the CI of 67a956a; 100.6 min of wall time and 742.3 CPU-minutes (backphasedriver 659.5,
       release 70.9, core 7.5) against 117.0 min and 780.8 for 67a956a and 271 CPU-minutes for
       c20ca05, so the 10 % aim is missed (run_budget, pending). 11.84 million iterations against
       12.62; the rest of the rise since c20ca05 is the machine's time per iteration. The
       clean-clone run of d753c1b, with the unit tests and the logic testbench beside the
       configurations and mc at a 10 ns cap since returned to 5 ns, took 87.7 min.
   * - R31
     - One threshold centres one code, and a pair of counts that includes the changed-code count
       reads 2 to 3 cycles low.
     - medium
     - As Y1 and Y2.
     - As Y1 and Y2.
   * - Z1
     - A loop still settling at reset release mis-trims: supplies, VCM and IBIAS ramped over
       100 us and reset released at 110 us, tt (circuits of c20ca05): the first count at code 8
       read 129 cycles against a settled 131.8 and kept bit 3 at once; code 8, 291.31 kHz.
     - medium
     - What drifts was found: the loop's own limit cycle settling through the feedback pole
       after the ramp stops (period 2.7 % short at code 8, relaxing with about 10 us; every bias,
       VCM, integrator and plate node and the comparator's delay settled within 4 us of the
       ramp's end; design notes). No block was made faster, since the pole's time constant sets
       fsw and the noise. The rule now keeps on a trial's first count only 2 cycles under the
       threshold, on a pair only at the trial's last count and only where it fell by a cycle at
       most, else on the last count less 5/4 of its fall; the RTL states the drift it decides
       right. The logic testbench's loop drifts at release by 2 or 5 % of either sign relaxing
       with 5, 15 or 50 us, swept with f0.
     - fsw_trim_ramp and cal_time_ramp, the project's rows (100 us ramp, release at 110 us, tt
       and slow_hot, in signoff/release.toml): code 6, 298.99 kHz in 73.59 us at tt and code 0,
       299.11 kHz in 84.01 us at slow_hot (CI of ed29890; 299.12 kHz in the CI of 67a956a, whose
       run went on to 350 us); make cal-ramp at slow_cold, fast_cold and the four crossings
       (README). Logic bench: every drift sweep within 5 % over 5 us and 2 % over 15 us holds,
       the slower ones list their misses; six one-line RTL faults each fail it (design notes).
   * - Z2
     - The bank has one code of margin at each end: slow_hot at code 1 and fast_cold at 14, and
       IBIAS -20 % and +20 % land on codes 0 and 15; drawing the pole adds wiring to Cfb.
     - medium
     - Not built yet: C0 and the unit are set against the extracted pole when the pole is drawn.
       Until then F's estimated wiring (Z5) is in the trim, which was centred again with it
       (units of 76.5 um); slow_hot calibrates at code 0 and fast_cold at 14.
     - None yet for the drawn pole. fsw_trim at every corner in the CI of 67a956a: codes 6, 2, 0
       and 14 at tt, slow_cold, slow_hot and fast_cold.
   * - Z3
     - Three one-line faults in the model pass its tests: THD that skips the second harmonic,
       the dead-time clamp on the wrong rail for the current's sign, the slewing node's source
       at dead / (4 Cout).
     - low
     - Known answers: a tone with 1 % of second harmonic reads 1 %; a leg carrying a fixed
       current of either sign clamps on the rail that the current drives it to; the slewing
       node's mean is that of its ramp.
     - tests/test_model.py on scratch copies of the model with each fault (2026-12-24):
       test_second_harmonic_of_one_percent_reads_one_percent fails on the first, all four cases
       of test_dead_time_clamp_on_the_rail_the_current_drives_to on the second, and
       test_slewing_node_has_the_mean_of_its_ramp on the third.
   * - Z4
     - INP, INN and VCM came from ideal sources in every whole-driver bench.
     - low
     - In the harness, once: 100 ohm in series with each input (a codec's buffered line output
       with its stabilising resistor, 0.07 % of the 135 k Rin) and VCM through 10 ohm with
       100 nF at the pin (tau 1 us).
     - Every whole-driver bench. cal at tt with the sources alone (scratch, 2026-12-24):
       296.396 kHz and 0.8287 mA, against 296.40 kHz and 0.829 mA in the CI of 1928a32.
   * - Z5
     - The schematic blocks carried no wire loads.
     - medium
     - Grounded capacitors on each long net at 0.15 fF a um (the drawn core's extracted VINT and
       VCM tracks) over the floorplan's lengths, with the reason beside each (datasheet,
       Layout). They lowered fsw at tt by about 1 kHz and put tt's count on the threshold, so
       the trim was centred again with them in place: bank and fixed units of 76.5 um.
     - cal at tt and cal_tone (signoff sim, 2026-12-25): code 6, 298.985 kHz, tone at code 6.
       fsw_trim in the CI of 67a956a: 298.99, 301.05, 299.11 and 296.86 kHz at tt, slow_cold,
       slow_hot and fast_cold, cal_time_margin 103.69 to 122.39 us.
   * - Z6
     - The datasheet allowed releasing RST_N halfway up the supply ramp, where DONE misses 150 us
       at slow_cold and a slow ramp trims high.
     - high
     - RST_N is released once VDD and VDDD are in range (datasheet).
     - None, documents only.
