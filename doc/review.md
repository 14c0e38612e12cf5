# backphasedriver: review table

Each finding of the design review of the plan ("backphasedriver: design review of the plan",
findings R1 to R11), the test or run that answers it in this project, and its state. States:
open (nothing answers it yet), partial (some evidence, not all that the finding asks for),
answered (the evidence asked for exists and is recorded here).

| # | Finding | Test or run that answers it | State |
|---|---|---|---|
| R1 | Coupling far too weak | mc rows (mc_lock, mc_gap) over 30 samples at slow_cold; a run from an anti-phase start; a lock-range sweep in the model (issue 3). mc at slow_cold, samples 1 and 2 (runner, 2026-12-22, code 6): both locked, gap 0.085 % and 0.029 %, phase 0.56 % and 0.47 %. The 30-sample rows come from signoff run; no anti-phase start has been run | partial |
| R2 | HOLD short opens the differential loop | fb_pole: HOLD adds Rh = 15 k in parallel with Rk, never a short; cal over mismatch samples at slow_cold with the differential DC under HOLD | open |
| R3 | Floating bank plates dump charge | cal_ctrl resets to code 15, changes code only at a rising SENSE edge and skips two periods: tb/cal_ctrl_tb.sv checks all three (82 passed, 0 failed, make test-cal_ctrl). The cal bench saves F of both polarities (fp, fn in cal.raw); the count at each step has not been read out of a transistor run yet | partial |
| R4 | Gain is 2.2, not 2, with Rk | Rin = 200 k against a differential transresistance of 400 k (cells/fb_pole.spice); a measured differential gain. eff at tt with 5 pF pads (runner, 2026-12-22): mean OUTP - OUTN over the final ten periods 1.680 V for 0.825 V in, a DC gain of 2.037 (+1.8 %), read from eff.raw with backphasedriver.fsw's window_mean | answered |
| R5 | Plan's two fsw relations disagree by 9 % | C0 sized from T^2 ~ 48 tau td (sizing note in cells/fb_pole.spice): for td = 40 ns it gave C0 = 116 pF, and the loop ran at 304.4 kHz at code 6 (0.99 C0) at tt (mc, runner, 2026-12-22). The model_fsw row waits for the model (issue 3) | partial |
| R6 | td budget counted the integrator twice | block benches at each corner (runner, 2026-12-22): comparator 23.9 ns, driver plus leg 5.06 ns hard-switched, integrator excess 2.64 ns: td = 31.6 ns at tt, within the 40 to 45 ns budget; per corner in the README | answered |
| R7 | td corner spread can exceed the bank | block-bench td spread -8.5 % to +10 % of tt; untrimmed fsw at code 6 is 192.6 to 366.7 kHz over the corners (README), wider than the plan's 242 to 373 kHz, yet calibration trims every corner to 294.0 to 308.2 kHz (fsw_idle met, signoff run 2026-12-22) because fsw moves with the code more steeply than Cfb^-1/2 in the loop (design notes). slow_hot ends at code 0, the end of the span | answered, no margin at slow_hot |
| R8 | Offset budget short of 3 sigma | offset row over 30 samples; integrator offset sigma from integrator_offset over 30 seeds. integrator_offset, seeds 1 to 30 at tt (runner, 2026-12-22): sigma 0.57 mV (budget 0.8), mean -0.76 mV (systematic, common to both polarities). Offset row not yet run | partial |
| R9 | Noise over 30 uV at the worst corner | noise stretch row (model, issue 3) | open |
| R10 | Device voltage above the hv rating | vmax_v and tover_ns from the cal and eff benches at every corner; every device on a VDD-level net is sg13_hv. At tt (runner, 2026-12-22): cal idle vmax 3.84 V, 123 ns above 3.63 V over the final ten periods; eff at M = 0.5 vmax 4.71 V, 201 ns above. Both exceed the 3.63 V the plan allows: the body-diode excursions in dead time are not held down yet | open: exceeded |
| R11 | CI run time over the limit on 2 cores | run time of each bench and of CI, in CPU-minutes, in the README. One thread each at tt or slow_cold (runner, 2026-12-22): cal 11.7 min (budget 6), mc sample 3.4 to 4.1 min (budget 1.5), eff 4.0 min (budget 3): all over budget. signoff run -j 8 (2026-12-22): 185.6 CPU-min of simulation (cal 47.1, eff 16.0, mc 122.5), 25 min wall on 8 cores; on 2 cores about 93 min, under CI's 120 min but with little room for extracted reruns and faults | open: exceeded |
