# backphasedriver: design notes

Each design failure met while building the IP: what was seen, its cause, and the fix. Newest last.

## Reading ngspice raw files
`backphasedriver.fsw` reads raw files through the kept library spicelib (`RawRead`, dialect
ngspice) rather than a reader of its own. Before adopting it, a transient of 5008 points was
written by ngspice 45 both as binary and as ASCII raw and read back through spicelib: every
vector agreed to within 6e-17 V (run here on 2026-12-22, /tmp scratch deck, not kept). The unit test
`tests/test_fsw.py::test_reads_ngspice_binary_raw` writes a binary raw file with ngspice and reads
its edge times back.

## Integrator (block benches integrator_ac, integrator_offset, integrator_noise; runner, tt unless said)
- GBW 5.6 MHz on the first cut. Cause: the 40u/4u PMOS pair sat in strong inversion (gm/Id about 4)
  with Cc = 3 pF. Fix: pair 200u/1u (gm/Id about 14), a short wide second stage, smaller Cc.
- No headroom at 2.7 V. Cause: with the pair's bulk at VDD the body effect raised |Vth| to 0.85 V.
  Fix: the pair's bulk tied to its common source (0.70 V).
- GBW 30 MHz at slow_hot with Cc = 1.25 to 1.5 pF. Fix: Cc = 1.0 pF, Rz raised from 1.5 k to 2.4 k to
  win back phase margin (slow_hot GBW 36.6 MHz, PM 67 deg; fast_cold PM 60.7 deg).
- The mirror trades offset, noise and GBW: 15u/3u gave 0.72 mV sigma; 20u/4u gave 0.63 mV but
  40.3 nV/rtHz at slow_hot and GBW 34 MHz; 14u/6u gives 0.57 mV sigma (30 seeds at tt) and 35.5 nV/rtHz
  A-weighted at slow_hot.
- A systematic offset of about -0.7 mV remains (M4's drain at M6's Vgs, not M3's); it is the same in
  both polarities and cancels across the bridge.

## Calibration logic and level shifter (tb/cal_ctrl_tb.sv, benches/cal_ctrl_cosim.sp, benches/level_shift.sp)
- The asynchronous reset waited for the first clock edge in the testbench. Cause: declaring rst_n = 0
  makes no negedge. Fix: rst_n starts at x, so driving it to 0 is a negedge.
- In ngspice's .control, `>` inside `let` is output redirection: it wrote a file named 0.5 and gave a
  meaningless figure. Fix: `gt` and `lt`.
- A behavioural oscillator at 270 kHz put the search's code-2 trial exactly on a count of 256. Fix:
  the cosim deck runs at 275 kHz, clear of the boundary.
- The cosim deck's dac outputs stood at full VDDD from t = 0, which would put the level shifter's
  low-voltage inverters above their supply during the ramp. Fix in the cal bench: the bridge outputs
  are scaled by v(vddd).

## Comparator, gate driver, output leg (block benches comparator_delay, core_delay, leg_ron; runner)
- Comparator delay only 2.6 ns with a plain symmetric OTA. Cause: with a gain of about 50 the output
  followed the input statically, so the delay was the output node's own RC, a process figure, not a
  bias-set one. Fix: cascoded output mirrors and a small MIM on the output node, so the delay comes
  from integrating gm S t on that node (set by the bench's bias current: spread -12 % to -3 % over
  the corners against tt).
- Comparator edges of 15 and 59 ns. Cause: unequal Vds in the mirrors, about 10 % current mismatch
  (11 mV of offset). Fix: wide-swing cascodes on every mirror; edges now 23.5 and 24.4 ns at tt.
- GP never fell. Cause: the NAND's top NMOS had its gate and source pins swapped. Fix: pin order.
- Dead time 0.4 to 0.8 ns with plain sense inverters. Fix: a weak (L = 4u) first sense stage loaded by
  a MIM (58 fF on GN, 100 fF on GP): 2.4 to 7.2 ns over the corners, near both ends of the 2 to 8 ns
  budget (fast_cold falling edge 2.44 ns, slow_hot rising edge 7.23 ns).
- Bench traps: a PULSE with pw = 0 takes TSTOP as its width (use 1p); `.meas` on v(a,b) is refused in
  control mode (use a `let` vector); cap_cmim is a subcircuit (X), not C.

## Whole driver (cal, mc, eff benches; runner, 2026-12-22)
- eff at tt stopped at 20.6 us with 'timestep too small' at OUTP (then at LB with reltol = 1e-3; a
  5 ns step limit and rshunt did not help). Cause: with 50 mA through the 100 uH load, dead time
  hands the current to a leg device's body diode with nothing but junction capacitance at the pin.
  Fix: the pad and ESD capacitance that the real pin has, 5 pF at each output in benches/harness.inc;
  eff then ran (efficiency 91.3 %, pout 82 mW at tt).
- fsw at slow_cold is far below tt at the same code: 222 kHz (mc, slow_cold, no mismatch, code 6)
  against 304 kHz at tt (mc, tt, code 6). The first reading was that no code could reach 276 kHz there,
  since the plan's bank moves fsw only as Cfb^-1/2 (x1.14 from code 6 to code 1). That reading was
  wrong: the signoff cal run at slow_cold chose code 1 and ran at 304.9 kHz, and mc at slow_cold with
  code 1 (runner) gives 295.3 kHz. In the loop, fsw moves about as Cfb^-1.1 at slow_cold, not Cfb^-1/2:
  the loop delay in place is not a constant (the comparator's delay grows as its ramp slope falls, and
  the slope falls with Cfb). The plan's relation T^2 ~ 48 tau td still sized C0 to within a few % at tt.
  Cause of the steep slope not yet taken apart; the model (issue 3) must carry a slope-dependent delay
  to meet the model_fsw row.
