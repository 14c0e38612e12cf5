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
  Cause of the steep slope not yet taken apart; the model must carry a slope-dependent delay
  to meet the model_fsw row.

## Run time and convergence of the whole-driver transients (mc, eff, antiphase; signoff sim, 2026-12-22)
- cal took 13.0 min, an mc sample 4.7 min and eff 4.6 min at one thread. Cause: `tran 2n` caps the
  internal step at TSTEP, so every run took at least one step each 2 ns whatever the truncation
  error allowed. Fix: `tran 20n STOP`. mc at tt over 80 us took 1 min 14 s against 3 min 3 s with
  2 ns (run here one after the other, same cells), and fsw read 302.0 against 301.5 kHz on a window
  that had not settled.
- With the step cap at 50 ns and 100 ns, mc at tt stopped with 'timestep too small' at 16.5 us on
  node ibias. Cause: the bench fed IBIAS from an ideal current source into the bias diode's gate
  node alone. Fix: 2 pF of pin and wiring capacitance at IBIAS in the harness. The same runs then
  stopped at 25 us on the integrator's probe branch and at 51 us on OUTP; 20 ns ran.
- At 20 ns, mc at slow_cold stopped with 'timestep too small' at 73 us (OUTP); 15 ns and 10 ns stopped
  at 53 us and 70 us. Cause: the transient allows ten Newton iterations a time point (itl4) before it
  cuts the step, too few at the body-diode edges of the idle legs at -20 C. Fix: itl4 = 100 in the
  configuration's [spice] options; slow_cold then ran to 200 us at 20 ns.
- mc read fsw before the loop had settled. The loop's first edges come at about 22 us (tt) to 26 us
  (slow_hot); the period then settles with a time constant of about 7.5 us at tt and 9 us at
  slow_hot (period error per 10 us window +9.7, +2.5, +0.65, +0.17, +0.05 % at tt from 45 us), within
  0.1 % by 85 us at tt and 122 us at slow_hot (code 6, no mismatch, 200 us runs). Fix: mc and eff run
  to 170 us and judge only edges after 120 us, which leaves the final ten periods of a 230 kHz loop
  inside the settled part; a run with fewer periods there fails.
- The whole CI run took 3240 s on 8 cores against the 30 min aimed at (clean-clone run of the
  landing before this one). Attempts, each run at tt on an idle mc-like deck of 120 us judged after
  80 us unless said: (1) the TSTEP cap removed (above), which took mc from 4.7 to about 1.2 min at one
  thread on an idle machine but left 10 to 16 min with eight runs in parallel on the extracted core;
  (2) the 19.2 MHz clock as a d_osc source, which left cal's step density at that of a run with no
  logic; (3) the extracted core's 1396 MOS fingers merged into 74 devices (backphasedriver/fingers.py),
  since each PSP instance carries seven internal nodes; (4) the solver: gear 271 s, 40193 points,
  295.733 kHz; trap 212 s, 31311 points, 295.542 kHz (-0.065 %); trtol = 10 238 s, 295.911 kHz
  (+0.06 %); chgtol = 1e-13 stopped at 24 us; none adopted, each moves figures or convergence for at
  most a quarter of the time; (5) shorter runs, ruled out by the settling: the loop's first edge
  comes at 24 us at tt and the oscillation's amplitude then relaxes (F from 0.54 to 0.205 V peak to
  peak, VINT from 1.0 to 0.17 V, fsw from 122 to 295.7 kHz between 24 and 95 us) with a constant of
  7 to 10 us, near (RfbA || RfbB) Cfb, and the 29 stored mismatch runs moved their offsets by up to
  0.5 mV between windows ending at 130 and at 170 us. About 80 % of the time points lie within 20 ns
  of an output edge, at steps of 1 to 100 ps, at about 2 ms a Newton iteration. The run budget
  stays on the pending list with its best figure.
- antiphase at slow_hot read locked = 0 (gap 0.80 %, phase 2.13 %, offset 11.3 mV over its final
  ten periods; signoff sim, 2026-12-23, 120 us run judged after 60 us); slow_cold locked (phase
  0.99 %). Cause: the run was too short, not the coupling: edge by edge, the phase error after the
  anti-phase drive ends at 45 us falls 8, 15, 11, 6, 2.4, 0.7, 0.25, 0.17 % between 65 and 115 us
  while the period still grows by 1 % in 8 us. Fix: the run ends at 200 us and only edges after
  140 us are judged, 95 us after the drive, as mc judges edges 96 us after the loop's start. All four
  corners then lock, at the untrimmed mc's fsw within 0.03 % (README).

## Device voltage at the output (eff at tt, 2026-12-22)
- vmax_v reads 4.71 V at tt (VDD + 1.41 V). Traced on eff.raw: the term is the Vds of the leg device
  that is off while the load current commutates into the other device's body diode, PMOS at the
  falling edge of OUTP (OUTP at -1.19 V) and NMOS at the rising edge of OUTN (4.56 V), and 4.71 V
  itself comes from a start-up edge at 25 us. In dead time the output sits at one diode drop,
  -0.80 V, for the whole dead time; the excess beyond that lasts 0.5 to 1 ns at each commutated
  edge (0.2 to 0.4 ns per us of run beyond 0.8 V) and peaks as the output slews at about 9 V/ns.
  A first guess, the charge of the turning-off PMOS, was wrong: with the last inverters of the
  turn-off edges at a third of their width, vmax rose to 4.99 V.
- The spike was then reproduced on one leg NMOS (w = 2600u, the cell's junction areas, gate held at
  0 V by an ideal source, 5 pF on the drain, a 55 mA step into the drain in 0.1 ns; scratch deck,
  2026-12-23, not kept): the drain falls to -1.22 V and settles at -0.79 V, as in eff. With the gate
  tied to the drain the same device reads -0.74 V at 0.1 mA, -1.20 V at 2 mA and -11.9 V at 55 mA.
  Cause: the kit's hv junction card has a small saturation current and linearises the junction above
  IMAX (about 2 mA an instance), so in simulation the leg's body diode carries almost none of the
  load current; the clamp is the off device's own channel in reverse conduction, and its Vgs has
  to overshoot while the pin slews at about 5 V/ns. The peak falls with the slew: -1.06, -0.94 and
  -0.86 V with 10, 20 and 40 pF on the drain, and -1.02 V with a 2 ns current ramp. No fix is taken
  yet. A pin capacitor large enough (about 40 pF a pin) costs about 27,000 um2 of MIM for the pair
  and lengthens the commutation against the 2.6 ns dead time at fast_cold, and it would answer a
  weakness of the model card rather than of the circuit; the item stays on the pending list with
  its figure.
- The kit's Schottky diode as a clamp, on the same single-device deck (leg NMOS, gate at 0 V, 5 pF,
  55 mA step in 0.1 ns, tt; scratch decks, 2026-12-23, not kept): schottky_nbl1 from VSS to the
  drain, l = 1u w = 0.3u, holds the drain at -0.60 V peak and -0.58 V settled with Nx = 300, and at
  -0.42 V with Nx = 1000, against -1.17 V and -0.78 V without. That is a fix for the next change of
  the leg (a clamp from each output to each rail, drawn with the core); it was not built here,
  since every whole-driver run would have to be made again.
- The clamps built (branch schottky-clamp, commit 7c32f00, not merged): three 10 x 10 arrays of
  the kit's schottky PCell from each output to each rail, drawn under the leg's nmos units and over
  its pmos units, Metal3 straps into the leg's Metal4 stripes, and contacts added along the top and
  bottom of each tie ring (DRC LU.d1 found 6 um without one). A schematic with Nx = 10 Ny = 10 was
  read by LVS as 10 units against the 100 drawn, so the schematic gives each array as Nx = 100,
  Ny = 1, which simulates with the same area and series resistance. Magic can't extract the
  kit's schottky, so it extracts a copy of the layout without the clamps and the clamps' lines are
  put back into the extracted netlist; LVS of the whole core runs through the kit's KLayout deck.
  signoff run signoff/core.toml passed (DRC 0, LVS match, dead time 2.59 ns at worst), and the core
  grew to 78,127 um2. In signoff run signoff/backphasedriver.toml (2026-12-23, 10:15 to 11:12) eff
  vmax fell to 4.01, 3.39, 3.36 and 4.31 V at tt, slow_cold, slow_hot and fast_cold, inside VDD +
  0.8 V at every corner, with efficiency 91.72, 91.12, 89.78 and 92.70 %. cal chose the same codes
  (6, 3, 1, 13) at 290.45 to 296.19 kHz, and the idle current at tt rose from 0.542 to 0.622 mA.
  The crossings chose the same codes (2, 11, 11, 2) at 292.67 to 298.47 kHz (signoff sim
  tests/crossings.toml cal).
- The same run failed mc_lock: mismatch sample 25 at slow_cold reads a phase of 5.05 % against the
  5 % of the lock test (4.92 % before the clamps), with a gap of 0.0067 %. Read edge by edge, its
  phase rises with the period's settling (4.29 % at 97 us, 4.94 % at 125 us, 5.07 % at 157 us), so
  it is a static phase error from the p-n mismatch and not a run that ended early. Cause: the
  coupling leaves sample 25 with almost no margin, and any small change of the output node moves
  it across the test. The clamps are therefore not merged; the fix is a stronger coupling (a
  smaller Rk, with Rin raised to keep the gain at 2), sized from the lock range against the 3-sigma
  p-n mismatch, which every whole-driver run then has to show again. Sample 25 on signoff's deck
  with the clamps (ngspice by hand, 2026-12-23, Rin not yet matched to the gain): Rk/2 of 42.9 k
  gives a phase of 4.29 % and Rk/2 of 32.2 k 3.08 %, so the phase goes about as Rk, and fsw moves
  from 282.05 to 280.73 and 278.57 kHz, so the bank's centre has to be checked again with it.

## Core layout (layout/core.py; signoff run signoff/core.toml, 2026-12-22)
- DRC NW.e1: the n-well must enclose a well tap by 0.62 um inside thick oxide. Fix: 0.8 um.
- DRC Slt.c on Metal3 and Metal4: a 35 um leg bus breaks the 30 um no-slit width. Fix: buses split
  into stripes of at most 10 um with 0.8 um gaps.
- DRC TM1.b: the MIM top-plate pads stood 1.64 um apart. Fix: 2 um between the caps.
- Extracted dead time 8.5 / 6.5 ns at tt against 4.3 / 3.8 ns on the schematic. Cause: the sense
  nodes SN1 and TP1 carried 67 and 73 fF of wiring beside the SN2 and TP2 tracks (the 1.2 pF added
  on GP moved it by only 0.04 ns). Fix: the sense chains placed at the spines with spare tracks
  (31 and 30 fF), and their MIMs shrunk from 6 x 6 and 8 x 8 um to 2.5 x 2.5 and 6 x 6 um. The
  extracted dead time is 2.63 to 7.11 ns over the corners; a schematic-only run now reads short
  (1.59 ns at fast_cold), since the figure holds only with the drawn wiring.
- Whole-driver runs on the extracted core: Magic writes each finger as a device of its own, 1,394
  devices a core, and a short bench on one extracted core took 8 min 45 s. Fix: the extracted
  fingers that share model, length, gate, bulk and both diffusion nets are merged into one device
  with ng fingers (backphasedriver.fingers, 74 devices), and signoff simulates that netlist
  (`extracted` in both configurations; signoff's LVS matches it against the schematic).
- On the extracted core the comparator's delay at tt was 68.1 ns rising and 56.8 ns falling against
  23.7 and 23.3 ns on the schematic, and the whole driver idled near 197 kHz. Cause: every internal
  node of the comparator carried 35 to 70 fF of wiring from the block's shared Metal2 tracks, while
  its gain stages are sized for node time constants near 1 ns.
- Two mismatch samples of mc at slow_cold at 20 ns both stopped with 'timestep too small' at 95 us
  (node ibias), although the nominal runs at every corner had passed. At 10 ns and 5 ns both samples
  ran (2 samples each, the same cells): fsw 285.42 and 284.36 kHz at 10 ns against 285.52 and
  284.42 kHz at 5 ns, offset 9.203 and 7.484 mV against 9.183 and 7.512 mV, gap under 0.006 %
  in all four. The whole-driver benches step at 10 ns. The edges take most of the time points, so
  10 ns costs little more than 20 ns; at tt, 20 ns and 2 ns on the same cells gave 342.39 and
  342.47 kHz, 0.5638 and 0.5640 mA, in 5.3 and 10.6 min with the machine loaded.
- The compact comparator row: the comparator now sits in a row of its own under the gate driver,
  with its own channel, tracks at 1.5 um pitch and drops 0.9 um apart, and the nodes that set its
  delay (O3, P0, O1) on the shortest tracks. Its nodes carry 4 to 18 fF (O1 5.0, P0 5.2, O3 8.6 fF),
  and its extracted delay at tt is 26.6 / 25.6 ns against 23.7 / 23.3 ns on the schematic (+10 to
  16 % at tt, slow_hot and fast_cold). 10 fF more on O3 costs 3.3 ns, on H2 and L2 together 0.4 ns,
  which is why the low-swing gain nodes were left at 11 to 18 fF. The core grew from 61,384 to
  65,323 um2.
- 0.5 um straps on 1 um fingers overlapped and shorted source to drain in LVS. Fix: the strap height
  is capped by the finger height.
- With `extracted` set in signoff/core.toml, `signoff extract` hands back the configured view
  instead of extracting, so a rebuilt layout kept its old netlist. Fix: the Makefile extracts from a
  copy of the configuration without that key.

## Comparator and feedback pole (comparator_delay, core_delay, integrator_ac, mc; 2026-12-22)
- fsw followed the passives about as tau^-0.8. Cause: the delay came from gm S t integrating on a
  MIM, so it went as (C / (gm S))^1/2, and the ramp slope S falls with RfbB, Cint and tau. Fix: three
  low-swing gain stages (pmos pairs into diode loads with cross-coupled devices at 2/3 of their
  width, a gain near 4 a stage with no hysteresis) and a current-starved stage that charges gate
  capacitance from 5 uA. The delay now goes as slope^-0.1 (27.77, 25.58, 23.94 ns at 0.1, 0.2 and
  0.4 V/us, tt), and the loop's VINT-to-OUT delay spans 29.7 to 31.8 ns from bcs to wcs passives.
- The first gain chain, with l = 1 um loads, lagged the input by about 10 ns. Fix: l = 0.5 um and
  smaller loads.
- A gate capacitor on the output mirror node made the delay more slope-dependent (slope^-0.2), since
  that node integrates a current that still grows with the input. Fix: the delay stage follows the
  first inverter, where the edge is already fast.
- The shorter td needed a larger C0, which slows the loop's start: the settling constant grew to
  about 11 us at tt and 12 us with wcs passives, so runs of 140 us read up to 0.7 % low.
- One change at a time from tt (mc, code 6, no mismatch, fsw from the final ten periods of 140 us
  runs; before: the first comparator and 59 um units, after: this comparator and 67 um units, both
  with estimated wire loads on the sense nodes):

  | change | before | after |
  |---|---|---|
  | tt | 300.98 kHz | 293.28 kHz |
  | passives wcs | -14.0 % | -11.4 % (still settling) |
  | passives bcs | +17.9 % | +13.3 % |
  | ss MOS | -0.75 % | -0.22 % |
  | ff MOS | +0.62 % | -0.04 % |
  | VDD 2.7 V | +0.15 % | +1.85 % |
  | VDD 3.6 V | -0.06 % | -1.23 % |
  | -20 C | stopped, 'timestep too small' | +2.67 % |
  | 85 C | -3.6 % | -3.50 % |

- On the extracted core, calibration at tt chose code 4 (296.23 kHz, 147.65 us) with 67 um units,
  three codes below the schematic's code 7, since the extracted comparator is 10 to 16 % slower.
  Fix: 64 um units (9 % less Cu), which puts tt near code 6 and leaves more reach at the slow end.

## Calibration logic and cal bench (tb/cal_ctrl_tb.sv, cal, cal_tone; 2026-12-22)
- d_cosim logged 'time reversal in Icarus Shim VPI' at every output change with a 100 ps delay.
  Cause: Icarus cannot step back, and d_cosim cut an analog step back to an output time shorter than
  its delay. Fix: a 25 ns delay, longer than the cal bench's 20 ns step cap.
- Two cal runs stopped with 'timestep too small' in an up-shifter latch at a code change with 1 ns
  dac edges. Fix: 5 ns edges; none of 11 later runs over four corners failed.
- A unit switched on dumps its floating plate's charge onto F, so the first count after a code
  change overshoots (tt: 4 to 6 read 265, 258, 255, 256, 256 against a 14-cycle step). A decision
  rule that assumed counts only fall dropped code 4 on a count of 282 against a settled 254 and
  ended at code 3. Fix: a symmetric reach of half the last change plus one cycle, with at most three
  counts on the first trial and two on the later ones.
- The settling constant after DONE (HOLD release and the last code step) was fitted at 8.2 us
  (fast_cold), 7.2 and 9.8 us (slow_hot); the idle window opens 50 us after DONE.
- DONE comes 131 to 148 us after reset release, over the plan's 130 us budget though inside the
  150 us limit. Cause: the loop starts 6 to 10 us after release, settles with about 10 us, and a
  trial near the threshold needs two counts of 14 to 19 us.
- The first clean-clone run of CI met every cal row on the extracted core, then ran mc samples of
  about 10 min each on the loaded machine against the bench's 10 min time-out. Fix: mc and eff may
  run 40 min.
- Mismatch sample 23 of mc at slow_cold stopped with 'timestep too small' at 154 us on node ibias at
  the 10 ns step cap, on the extracted core; the other 29 samples ran. At 154 us the node's waveform
  is smooth, the stop came back at the same time with gmin = 1e-11, and the run went through with a
  5 ns cap (273 kHz, locked): a Newton failure at a node held only by a diode-connected gate and
  the bench's 2 pF, not a circuit that misbehaves. A fast reproducer: mc at tt with chgtol = 1e-13
  stops at 24.09 us on ibias; with the diode split into two single devices it stops at 24.08 us; with
  a 2 pF MIM from IBIAS to VSS in the bias cell it runs through 40 us (scratch decks, 2026-12-23).
  First fix: that MIM in cells/bias.spice, the usual decoupling of a shared mirror gate (its effect
  on the comparators' kick-back was not measured); the next note shows that it moved the stop
  rather than removed it, and it is kept only as decoupling. Sample 23 then ran to 170 us at 10 ns: 273.07 kHz, gap
  0.0001 %, phase 0.27 %, offset 0.69 mV, locked (ngspice on signoff's deck of that sample,
  2026-12-23), and mc at tt moved by under 0.01 kHz (296.42 kHz before and after, signoff sim).
- With that MIM, the signoff run's mc (2026-12-23) ran sample 23 but stopped sample 9 with
  'timestep too small' at 118.514 us on ibias; the same sample had run before the MIM. Sample 9
  stopped at the same time again in a rerun, and with gmin = 1e-10; it ran through 125 us with
  any of a 5 ns step cap, a 10 pF MIM, abstol = 1e-11, vntol = 1e-5, chgtol = 1e-15 or the diode as
  two devices (scratch decks from signoff's, 2026-12-23). So the stop is one rare state that a given
  trajectory meets, not a weakness of the bias: any change moves it to another sample or away.
  A likely reading, not checked: once the step is cut, C/h at ibias grows until rounding in the
  node's current residual exceeds abstol, so the run cannot recover there. Fix taken: a 5 ns step cap in mc, whose figures
  were already shown to move by under 0.04 % against 10 ns, for about a fifth more run time.
  With the 5 ns cap all 30 samples ran and locked (signoff sim mc --samples 30, 2026-12-23;
  sample 1: 276.316 against 276.287 kHz at 10 ns, offset 10.848 against 10.840 mV).

## Planted faults and the layout build (signoff run signoff/core.toml --only faults, 2026-12-23)
- The two core faults were built side by side and one build stopped inside the kit's PCell
  library with FileNotFoundError on /tmp/via_stack_code_pre.py. Cause: the library writes its via
  code to that fixed file, so two KLayout drawings at once corrupt each other. Fix: the GDS rule in
  layout/core.mk takes a lock (flock on /tmp/sg13g2_pycell.lock); both faults are then caught, in
  61 s.
- The dead-time fault (the GP side's sense capacitor dropped from the cell and the layout) brings
  the extracted falling-edge dead time at fast_cold from 2.59 to 1.57 ns, so the dead_time row fails.
  The schematic alone reads 1.59 ns there even without the fault (signoff sim signoff/core.toml
  core_deadtime --schematic at the four corners), since the sense chains count on about 30 fF of
  drawn wiring that the schematic does not carry; the row is judged on the extracted core.

## Efficiency against modulation index (make eff-sweep, 2026-12-23, extracted core)
- At a static index of 0.625 and 0.75 the eff run at tt stopped with 'timestep too small' on outp
  at 59.1 and 39.8 us. At 0.75 and 0.9 on slow_hot, and at 0.9 at tt, the outputs stop switching
  (no edges after 120 us). These inputs put 2.0 to 3.0 V of DC across the bridge, two to three
  times the 1.0 V full scale, so the loop saturates there. Not mended: the record stops at the
  last index that ran (0.625 at slow_hot, 90.83 %; 0.5 at tt, 91.94 %).
