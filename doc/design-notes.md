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
- The clamps were first built on a branch and not merged, since with them mismatch sample 25 at
  slow_cold read a phase of 5.05 % against the 5 % lock test (4.92 % before). That branch was lost
  and the clamps were drawn again with a stronger coupling (Lock margin and coupling, below).
- The leg as a netlist, per finger: each leg device is now one line with ng = 1 and m equal to its
  finger count and each finger's junction areas, in cells/output_leg.spice and in the merged
  extraction (backphasedriver.fingers writes every merged group of equal fingers that way). eff at
  tt on the extracted core without clamps then read vmax 4.21 V (4.71 V with the leg as one
  instance a device) and 91.95 % (signoff sim eff, 2026-12-24), still 0.11 V beyond VDD + 0.8 V.
- The clamps: three 10 x 10 arrays of the kit's schottky from each output to each rail (300 units
  of 1 x 0.3 um a clamp), drawn beside the leg in rows of two, the VSS clamp under the nmos units
  and the VDD clamp over the pmos units. Metal3 anode and cathode plates go by Via3 into the leg's
  Metal4 stripes, which run on over the arrays, and substrate contacts line the top and bottom of
  each tie ring. The core grew from 65,323 to 77,637 um2. Magic can't extract the kit's schottky,
  so the Makefile extracts a copy of the layout and the leg without the clamps and puts the leg's
  clamp lines back into the extracted netlist; signoff's LVS reads the clamps through the kit's
  KLayout deck. signoff run signoff/core.toml (2026-12-24): DRC 0, LVS match of 78 devices, dead
  time 2.62 to 7.04 ns, both planted faults caught. eff with the clamps (signoff sim, 2026-12-24,
  before the coupling change): vmax 3.96, 3.37, 3.34 and 4.24 V at tt, slow_cold, slow_hot and
  fast_cold, within VDD + 0.8 V at every corner, efficiency 91.72, 91.12, 89.79 and 92.71 %.
- Two arrays a clamp (200 units, 71,480 um2, scratch tree) also met the budget, but with 0.072 V
  left at slow_cold against 0.126 V with three; the spike moves with the edges, so three were kept.
- DRC M3.f: the anode and cathode Metal3 plates over each row stood 0.4 um apart, where plates
  wider than 5 um with more than 10 um of parallel run need 0.6 um. Fix: 0.7 um.
- LVS listed the clamps as only in the layout and only in the schematic while the schematic lines
  carried w = 0.3u l = 1u, which the device of the kit's KLayout deck doesn't carry. Fix: the lines
  give no size, and the layout draws the model's default unit.
- The kit's KLayout LVS script run by hand (run_lvs.py) read the project's X lines of kit devices
  as subcircuit calls and compared against an empty schematic, and it counts a schottky by m, not
  Nx. Signoff's own LVS reads Nx, so no separate KLayout run is kept.
- A line with Nx = 100, Ny = 1 simulates the junction area of a 10 x 10 array but a substrate
  junction of 751 um2 against about 625 um2 drawn, about 13 fF more a line to the substrate.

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

## Lock margin and coupling (mc at slow_cold; ngspice on signoff's decks of single samples, 2026-12-24)
- The first coupling, Rk/2 = 50 k with RfbA = RfbB = 100 k, left mismatch sample 25 at a phase of
  4.92 % against the 5 % in-phase test, and 5.05 % with Schottky clamps on the outputs. The phase
  is a static error from the p-n mismatch, so the margin has to come from a smaller spread or a
  stronger coupling.
- Free-running spread with the coupling open (Rk disconnected from K, samples 25, 9 and 27, 130 us
  runs): the polarities still pull on each other through the bridge load, and where their edges beat
  the P output shows short periods, so the median period of each polarity was read instead of the
  edge count. Sample 25 runs 0.73 % apart (P slower) in both windows from 80 to 130 us, samples 9
  and 27 settle towards 0.30 and 0.24 % from 1.7 and 0.8 % in the window before. The 30 seeds were
  not run this way: each run took about 22 min with the machine loaded, and the load coupling makes
  the figure a lower bound rather than a free-running one.
- The comparator's averaged delay (rising and falling, so its offset cancels) spreads by 0.39 ns
  sigma over 20 mismatch samples at slow_cold (comparator_delay, 21.7 ns mean). With the mismatch
  switched off in every device but one group (mm_ok = 0, which keeps each sample's draws), the
  gain-stage loads give 0.38 ns rms, the output pair 0.26, the tail mirrors 0.10, the
  current-starved stage about 0.16 and the input pairs 0.01 ns. Against a loop delay of about
  35 ns, 0.39 ns a comparator is about 0.8 % of fsw between the polarities, the whole of the spread
  the phases imply.
- Larger matched devices in the comparator did not narrow it. The gain-stage loads at four times
  their area (3u/1u and 2u/1u) lengthened the delay by 10 % and read 0.448 ns sigma; with the output
  pair and its mirror also at four times their area the delay grew by 26 to 30 % and read 0.434 ns
  (20 samples each, schematic comparator, slow_cold). Neither was kept, since a slower comparator
  also costs the bank's reach, and the margin was bought with coupling.
- Coupling sweep on sample 25 with the clamps and the per-finger leg (170 us, edges after 120 us):
  Rk/2 = 25 k gives 2.26 %, 22 k 1.97 % and 20 k 1.77 %, with Rin raised to hold the gain at 2.
  Sample 9 at 22 k reads 1.58 % (3.89 % at 50 k). The phase goes about as Rk.
- The noise gain 1 + RfbA/(Rk/2) + Rt/Rin grows with the coupling (7.5 at 22 k with equal feedback
  resistors). RfbA = 75 k and RfbB = 150 k keep RfbA || RfbB, so tau and the coupling ratio stay,
  while the noise gain falls to 6.4: sample 25 then reads the same phase (1.96 %) and 9.82 mV of
  offset against 11.55 mV with equal resistors. Taken: RfbA 75 k, RfbB 150 k, Rk/2 22 k, Rin 368 k.
  Samples 27, 16 and 10 then read 1.39, 1.11 and 0.91 % (3.25, 2.53 and 2.31 % at 50 k).
- The stronger coupling costs loop gain for the differential signal and raises the noise gain. The
  model bench at slow_cold (signoff sim on a scratch configuration with these resistors,
  2026-12-24) reads THD 0.0106 % against 0.00525 % before, just over the 0.01 % stretch, and noise
  51.1 uV against 35.6 uV, of which RfbB gives 33.3 uV. Its lock range grows from 2.47 to 3.01 %
  of fsw, less than the phases fell, since the model's range is read with an anti-phase start.
- With the stronger coupling the phase settles sooner. Read in 40 us windows on samples 25 (both
  resistor sets) and 9, the phase ending at 140 us is within 0.03 % and the offset within 0.06 mV
  of their values at 170 us, and at 130 us within 0.06 % and 0.16 mV. fsw still creeps by about
  0.15 % after 150 us, but mc has no row on it.
- mc at tt, code 6, no mismatch, with these resistors and the clamps: 294.88 kHz against 296.4 kHz
  before, idle 0.626 mA.
- That left tt's code 6 at 294.58 kHz (cal at tt, signoff sim on a scratch configuration,
  2026-12-24), within 0.3 % of the 295.5 kHz where code 7 would pass the 288.7 kHz threshold, so
  a tone or a numerical change at reset release could move the committed typical code. Fix: units
  of 64.5 um (C0 1.6 % larger) put tt at 292.23 kHz, mid-way in code 6's band (cal in the CI of
  2026-12-24). slow_hot then calibrates at code 0, the bank's end, at 295.03 kHz.
- IBIAS against the trim (cal with a second current source beside the bench's, signoff sim,
  2026-12-24): at slow_hot 8, 9 and 12 uA end at codes 0, 0 and 2 and 278.85, 287.43 and
  291.10 kHz, at fast_cold at codes 9, 11 and 15 and 292.61, 292.50 and 298.14 kHz. The bank runs
  out at the slow end first, so the datasheet gives 9 to 12 uA.

## Run time, second round (mc at tt and slow_cold on a frozen copy of the cells; signoff sim, 2026-12-24)
- The dummy level shifter on CMPN was a whole level_shift of about 50 devices, where only the SENSE
  down-shifter's input pair loads CMPP. Fix: cells/driver.spice hangs exactly that pair on CMPN
  (sg13_hv pmos 2u/0.4u from VDDD and nmos 0.6u/0.45u, drains on a node of their own). mc at tt
  without mismatch, side by side: 339.3 s of transient analysis against 387.7 s, fsw 296.14 kHz
  and idle 0.5406 mA in both. Samples 1 and 2 at tt read 296.457 and 297.240 kHz against 296.459
  and 297.243 kHz, and their offsets move by under 0.03 mV.
- The 'timestep too small' stops that name ibias are Newton failures elsewhere. ngspice names the
  first node in its list whose update exceeds its tolerance, and ibias is the first node that no
  voltage source holds. One stop (mc at tt, reltol = 1e-3, 28.52 us) rerun with every node saved
  showed both comparators' output stages mid-edge, xcmp_o1 moving 1.2 V in one 5 ns step, while
  ibias held still to 1 uV. Stress runs at tt over 60 us with the 5 ns cap:

  | bias cell | reltol 5e-4 | reltol 1e-3 | chgtol 1e-13 | chgtol 1e-14 |
  |---|---|---|---|---|
  | 2 pF MIM on the diode (as built) | ran | stop 28.52 us | stop 28.52 us | ran |
  | as built, bias cell and IBIAS source written last | | ran | ran | ran |
  | 500 k rhigh from the diode to the mirror gates, 2 pF there | stop 56.45 us | | ran | |
  | the same, written last | ran | | | |
  | the same with the 2 pF MIM kept on the diode | stop 50.47 us | | stop 32.41 us | |
  | as built, KLU | | stop 32.29 us | ran | |
  | as built, pivrel = 1e-2 | | ran | stop 35.57 us | |

  Every stop names ibias, including the filtered variants, whose diode node stayed within 0.2 uV
  for 6 us before the stop, and the same deck with its lines reordered runs through. The bias cell
  therefore stays as built, since the node is not what fails, and mc keeps its 5 ns cap: 10 ns
  would save 11 % of the iterations (fsw within 0.005 %, phase within 0.004 %, offset within
  0.02 mV at tt), but only 5 ns has run all 30 samples at slow_cold.
- mc's length. Samples 1 and 2 at slow_cold run to 300 us with the first coupling settle within
  0.1 % of phase from 130 us and within 0.1 mV of offset from 140 to 150 us, with a constant of
  14 to 20 us, and the worst samples of the last CI run still moved by up to 0.08 mV between 160 and
  170 us. The stronger coupling settles sooner (Lock margin and coupling), so mc now ends at 140 us
  and judges edges after 95 us, and eff ends at 140 us with edges after 90 us, where its efficiency
  reads within 0.05 % of the 170 us run at every corner (eff raw files of the clamp runs, read in
  windows).
- method = trap in place of gear took 18 % fewer iterations on sample 1 at tt, but sample 2 stopped
  with 'timestep too small' at 140.1 us. trtol = 10 took 6 to 7 % fewer and moved sample 2's phase
  from 0.419 to 0.502 %. Neither was adopted. The raw file holds nine vectors, and the analysis takes
  339.3 s of the run's 340 s, so the saved vectors are no lever.
- An mc sample at slow_cold takes about 337,000 iterations at 1.2 to 1.6 ms, 7 to 8 CPU-minutes,
  against the 4.7 that a 30 minute CI needs; the run budget stays on the pending list.
- The idle cal run printed an efficiency of 2.4e-13 %. Fix: backphasedriver/fsw.py prints
  efficiency_pct only when the mean voltage across the load is at least 5 % of VDD, a modulation
  index of 0.05, half the sweep's lowest index.

## Calibration from an early reset (cal, cal_early, tb/cal_ctrl_tb.sv; signoff sim, 2026-12-24)
- With RST_N released at 5 us, halfway up the supply ramp, DONE came at 159.74 us at tt, as in the
  nominal run, so calibration ended 154.7 us after release (limit 150 us). Cause: the search cannot
  start before the loop, and the loop's start does not depend on the release. F starts at 0 V and
  charges through RfbA from OUT, which is held high through the ramp, with the whole bank on
  (tau about 9.6 us at code 15), and the integrator winds up until F passes VCM. The first edges
  come 22 to 35 us into the run with F swinging about 2.7 times its settled amplitude, and the
  period's excess then falls by a factor of about 0.69 a period at every corner (tt, code 8:
  123, 104, 92, 84, 79, 76 cycles against 68 settled). The first trial (code 8) needed three
  four-period counts to see through that tail.
- Every later trial paid for a unit switched on. A unit switched off at a rising SENSE edge keeps
  its floating bottom plate at the F of that moment, and the edge is where F peaks. Switched on
  later, at another edge, the plate is pulled to VSS and steps F by the difference: about 20 mV
  at tt when unit 4 came on at 90.9 us (cal at tt, clean-clone CI of 2026-12-23). The next periods
  ran 4 to 13 % long (tt, code 4 to 6: 70.5 cycles against 64.9 settled; fast_cold, code 8 to 12:
  73.1 against 64.4) and decayed like the start-up, so a trial near the threshold took two counts.
  Fix: a trial code goes out a quarter period after the rising edge, where F crosses its mean, so
  the plate is switched on near the voltage it was switched off at. In the runs since, the first
  count after a change reads within one or two cycles of the next (cal_ibias at fast_cold with
  IBIAS -20 %: code 12 read 138 then 139).
- Counts are now two periods long, back to back. A count falls towards its settled value after
  the start and after a change, so a count at or below the threshold (132 cycles, half of 266 less
  one for the count's own cycle) keeps the bit at once. A drop waits until the count stays above
  the threshold by more than 1.25 times its last fall, or for the trial's last count (six on the
  first trial, four later), where the last two counts, four periods together, are held against
  266. The threshold is the same 288.7 kHz. The first count after a change may still read one or
  two cycles low (the same run, code 11: 134 then 136), so a keep on one count can land up to
  about 1 % under 288.7 kHz.
- The first cut of that change added 16 flip-flops (the pending code and its delay), and the flow
  reported one max_fanout violation: the clock tree's root drove 16 leaf buffers against the
  Liberty limit of 8. Fix: the pending code is rebuilt from one kept bit, its delay from the count
  that just closed, the count's validity from the trial's count of counts, and counts are 10 bits
  wide (1024 cycles outlast the watchdog). The logic has 55 flip-flops, as before, and the tree's
  root drives 8 leaf buffers, so one more flip-flop may bring the violation back.
- Reading the cal_early run at slow_cold: the first trial's quarter period came from one period
  doubled into a 10-bit count. SENSE rises with VDDD just after a release at 5 us at the slow
  corners, the logic takes that as the first edge, the "period" to the loop's first edge is about
  29 us, and the doubled count wrapped, so code 8 went out 0.6 us after the edge instead of a
  quarter period. Fix: the first quarter is taken from the period itself, and the testbench gained
  a start-up case with a SENSE edge from the ramp. When the ramp edge is taken, the first code
  still goes out at a quarter of a period that spans the ramp, at no set phase of F.
- Results on the clamps and the reduced dummy, before the coupling change (signoff sim on a scratch
  copy of the configuration with cal_early added): DONE after release with the release at 20 us
  (cal): tt 114.06, slow_hot 115.73, slow_cold 105.62, fast_cold 94.16 us, against 139.74, 129.84,
  139.06 and 126.61 us before (CI of 2026-12-23). With the release at 5 us (cal_early): tt 129.27,
  slow_hot 131.04, slow_cold 119.53, fast_cold 101.98 us. fsw after the trim 289.4 to 295.2 kHz.
- The loop's start-up sets most of what is left. In a trial deck (cal_early at tt with each F held
  at VCM by an ideal switch until 10 us, the end of the ramp) the first count closed at 30.2 us
  against 53.1 us, and DONE came 89.4 us after release against 129.3 us. Not built: the switch
  needs a reset on the VDD side, which the level shifter does not carry today.

## Efficiency against modulation index, second run (make eff-sweep, 2026-12-24, extracted core)
- With the clamps and the per-finger leg the runs at tt for 0.75 complete (92.9 %), where the first
  run stopped with 'timestep too small' on outp. At 0.9 at tt and at 0.75 and 0.9 at slow_hot the
  loop still stops switching, as before.
- Third run (the command of make eff-sweep on the circuits of 67a956a, 2026-12-25): at 0.75 at tt
  the loop now stops switching too (no edges after 90 us, the run complete), where the second run
  read 92.9 %; the eased coupling and the rescaled loop are what changed between them, and the
  cause was not traced further, since 0.75 puts about 2.5 times full scale across the bridge as
  DC and no row asks for it. At 0.5 the sweep reads the CI's 90.98 and 88.87 %; at 0.1 52.7 and
  48.4 % (59.1 and 55.0 % before): at tt the supply power rose by 0.66 mW for the same 3.25 mW
  out, the idle current's rise of 0.20 mA with the low-noise integrator at 3.3 V.

## Centred trim (tb/cal_ctrl_tb.sv, rtl/cal_ctrl.sv, cal; signoff sim, 2026-12-24)
- Every trim landed 0.6 to 3.8 % below 300 kHz (CI: 290.83 to 295.03 kHz) and slow_hot sat at code
  0. Cause: the threshold of 266 cycles (288.7 kHz) was set for the first bank's steps of 1.079,
  where the built bank steps fsw by 1.031 (code 0 to 1) down to 1.016 (14 to 15), so the rule kept
  the largest code at or above 288.7 kHz. Fix: a threshold of 260 cycles (295.4 kHz). A bit is kept
  on four periods under 261 cycles and dropped on four over 260. In the testbench's sweep of f0 from
  236 to 380 kHz the trim lands in 294.39 to 302.41 kHz on settled counts (mean 298.01 kHz) and in
  294.93 to 305.52 kHz with a decaying overshoot or a late start. 258 and 259 cycles trimmed
  306.4 kHz after a wrong drop under overshoot, and 261 cycles trimmed 293.3 kHz.
- The testbench passed with REACH_Q = 0. Cause: its loop model switched Cfb at the next half period
  and wiped the start-up tail at the first code change, so no count fell through a trial. Fix: Cfb
  switches with the code and the excess is carried across the change. REACH_Q = 0 now gives 109
  failures, '<' for '<=' in the two keep rules 38 and 55, the edge from the first synchroniser
  stage 424, and LIMIT off by 2 or 3 cycles 40 to 197.
- A count in which the trial code went out decided a bit. It ran a quarter period at the old code,
  so it read 2 to 3 cycles low when the trial added units. Fix: a state in which the code goes out,
  after which the trial's first count starts at the next rising edge, one period more a trial. The
  slowest search in the testbench went from 28 to 32 periods. On transistors calibration got no
  slower, since fewer counts are needed near the new threshold: slow_hot 109.16 us after a release
  at 20 us against 116.14 us (CI), 124.16 us after a release at 5 us against 131.14 us.
- A fourth state made Yosys encode the states one-hot, 56 flip-flops, which would bring back the
  clock root's fanout violation. Fix: the pending code is worked out from code != trial, 55
  flip-flops again.
- 16 cases of the testbench's start-up sweep fail (9 end 136.3 to 141.4 us after release against
  the project's 135 us, 7 drop a bit on a count still in its tail but trim inside 294 to 306 kHz).
  They stay in as listed misses, printed by the testbench.
- The bank with 64.5 um units could not centre the corners at the new threshold: the corners need
  Cfb over a span of 1.78 (slow_hot to fast_cold) against the bank's 31/16, and slow_hot's ideal
  Cfb lay below code 0. Fix: 62 um units (C0 128 pF). cal then chose codes 7, 3, 1 and 14 at tt,
  slow_cold, slow_hot and fast_cold (297.64, 303.03, 298.58 and 298.51 kHz).
- An idle fsw read 2.4 % above the mismatch bench's at slow_cold (cal with the old threshold,
  295.35 kHz at the end of the run against 288.32 kHz from mc at code 5). Cause: a misreading, not
  a circuit effect. The search had dropped bit 0 on its last count and ended at code 4, and
  mc at code 5 scaled to code 4 gives 295.4 kHz. The counts under HOLD and the idle fsw after DONE
  agree within the counts' settling (fast_cold, code 15: 134, 133, 131 cycles against 262 for the
  idle 293.54 kHz).
- A reset after DONE ran the live loop at code 15 with the inputs connected until the search
  started. Fix: the logic's reset holds HOLD high, and the level shifter's HOLD_H up-shifter is no
  longer a swapped pair with an inverter after it, so HOLD_H presets high with the bank's
  CODE_H during the supply ramp.

## Comparator delay spread, first topology change (comparator_delay on the schematic; signoff sim, 2026-12-24)
- The averaged delay (rise and fall averaged) of the drawn comparator spreads by 0.446 ns sigma over
  the 30 fixed samples at slow_cold (mean 21.69 ns; the earlier 0.39 ns was over 20 samples).
  Cause: the cross-coupled loads hold each gain stage's positive feedback near unity, so its gain
  and the time O1 takes to integrate it are steep in the loads' mismatch.
- Candidate, not adopted: five pmos pairs (5u/0.5u on 10 uA tails) into plain diode loads
  (0.5u/2u, strong inversion), about 3 a stage with no positive feedback, nmos copies of the last
  diodes into a 1u/1u pmos mirror onto O1, and the current-starved stage with its 5 uA sources
  steered to the far rail between edges rather than switched off. On the schematic: 0.087 ns sigma
  over 29 of the 30 samples, mean 21.44 ns at slow_cold, 25.61, 22.88 ns at tt and slow_hot
  against 25.58 and 22.90, 75.4 uA at tt, and a slope dependence of about slope^-0.055
  (26.75, 25.61, 24.77 ns at 0.1, 0.2 and 0.4 V/us, tt).
- It is not adopted because ngspice stops on it with 'timestep too small' at node ib, within about
  100 ns of an input crossing: the fast_cold nominal run and sample 8 at slow_cold, and 3 to 11 of
  30 samples at fast_cold over six variants. The old current-starved stage behind the new gain
  stages still stopped 3 of 30, so the gain stages take part. A capacitor of 0.2 or 1 pF on IB,
  other tail sizes, a bleed on O3 and keepers moved the stop to other samples without removing it.
  The old comparator ran 60 of 60 at fast_cold and tt.
- Two failures of the candidate's first cuts, both mended in it: a five-transistor output stage
  after plain diode loads stuck mid-rail at fast_cold (164 uA), since the off diode node falls to
  0 V and the pair's common source with it; and large current sources left to collapse in triode
  shared their channel charge onto O3, so the fall took 6.2 ns against 11.5 ns for the rise at tt.
- The core's layout still draws the old comparator, so the candidate was never drawn or extracted,
  and the coupling was not eased: c stays 2.3 until the spread is cut on the drawn core.

## Comparator delay spread, adopted (comparator_delay, cal; signoff sim, 2026-12-24)
- The candidate above was built again from these notes and ran every one of 30 samples at
  slow_cold and fast_cold once comparator_delay capped its step at 2 ns, where the NaN behind
  'timestep too small' at ib had come from long steps across the input crossing.
- Its averaged delay spread 0.172 ns sigma at slow_cold, over the 0.15 ns aimed at. Cause: the
  starved stage's 5 uA sources (4u/2u and 2u/2u) and their mirror references, whose current
  mismatch moves rise and fall delay the same way, so the averaging does not cancel it. Fix: all
  bias mirrors at l = 4u with four times the area (tails 16u/4u, references and sources 8u/4u
  and 4u/4u): 0.112 ns on the schematic as first built.
- The rebuilt chain was 3 ns faster than the drawn comparator (22.47 against 25.58 ns at tt),
  which would have moved every trim. Fix: O3's gate capacitors at 2.5u/2.2u, 25.76 ns at tt.
  Against the old comparator its delay follows VDD less (22.69, 23.93 and 26.37 ns at slow_cold,
  slow_hot and fast_cold against 21.57, 22.90 and 27.04), since the gain chain's part no longer
  grows with the supply. cal on the extracted core chose codes 6, 2, 0 and 13 at tt, slow_cold,
  slow_hot and fast_cold (297.11, 299.51, 296.88 and 300.62 kHz), one code lower at three
  corners, so the typical code went from 7 to 6.
- Drawn as five stage groups (tail, ABBA pair with dummies, diodes with dummies) along the one
  comparator row; DRC, LVS and the core's sign-off passed on the first drawing. The row is now
  about twice as long, and the core's bounding box grew from 77,637 to 126,630 um2, mostly empty.
  Folding the comparator into two rows is left for the next drawing.
- As drawn (schematic comparator, the pairs in two fingers each): 0.129 ns sigma over the 30
  samples at slow_cold, mean 22.36 ns (comparator_spread).

## Coupling eased and the noise budget worked (mc, model, integrator benches; signoff sim, 2026-12-24)
- With the new comparator the coupling was eased from c = 2.3 to c = 1 (Rk/2 50 k, Rin 225 k),
  which gave mc at slow_cold, 30 samples at code 7: all lock, worst phase 1.06 %, worst offset
  7.61 mV. The noise stretch row then read as follows, noise attempts being counted against the
  model bench at each corner (tt, slow_cold, slow_hot and fast_cold, uV, A-weighted .noise
  estimate):

  | attempt | change | noise | integrator's share at slow_hot |
  |---|---|---|---|
  | before | c = 2.3, NG 6.4 | 53.83, 51.07, 62.22, 46.63 | 35.9 |
  | 1 | c = 1, NG 4.5 (model bench, drawn core) | 36.15, 34.26, 41.79, 31.33 | 25.2 |
  | 2 | 1 and the integrator at about half its input noise (arithmetic on attempt 1's parameters) | 30.7, 29.4, 35.5, 26.6 | 12.1 |
  | 3 | 2, c = 0.8 and every loop resistor at 1/1.5 with Cfb and Cint times 1.5 (model bench) | 23.69, 22.58, 27.34, 20.55 | 11.2 |

  Attempt 1 met the THD stretch at every corner (0.0037, 0.0053, 0.0076 and 0.0024 %), since the
  weaker coupling raises the loop gain for the differential signal, and left slow_hot 11.8 uV
  over. R28's arithmetic held: the resistors alone give about 33 uV at slow_hot at c = 1.
- The integrator's amplifier went from 35.5 to 17.0 nV/rtHz over the A-weighted band at
  slow_hot (flicker included): a 450u/2u pair of 900 um2 a side on a 120 uA tail, a 66u/20u
  mirror, 120 uA in the second stage and 0.78 pF of Miller capacitance. It takes 100 uA more a
  polarity, the phase margin reads 55.1 to 66.8 deg and the GBW 40.0 to 60.9 MHz over the four
  corners, the gain margin only 8 to 11 dB (the pair's fT near 45 MHz), and its offset sigma fell
  from 0.545 to 0.255 mV. The pair's gate area set the limit: 500u/2u missed 35 MHz of GBW at
  slow_hot. With Rin kept, the integrator's total input noise cannot reach 18 nV/rtHz, since
  Rin's own is 20 to 24 nV/rtHz, so that budget is read as the amplifier's.
- Scaling every loop resistor by 1/1.5 (RfbA 50 k, RfbB 100 k, Rin 135 k, Rh/2 5 k) with Cfb and
  Cint times 1.5 keeps every time constant of the loop, so fsw moves only with the integrator's
  shorter excess delay (1.1 to 1.8 ns against 2.1 to 3.5 ns). The bank unit went from 62 to
  77.4 um square (C0 200 pF, 1.56 times), 1.5 for the scaling and 4 % for that delay, and the
  bank switches grew by 1.5 with it. The MIM added over both polarities is about 121,000 um2 in
  the poles and 5,000 um2 in Cint. c = 0.8 in place of 1 leaves room under 30 uV at slow_hot
  that c = 1 did not (29.8 uV by arithmetic).
- Attempt 3 met the noise stretch at every corner, with THD at 0.0031, 0.0045, 0.0065 and
  0.0020 % (model bench at each corner on the final circuits, scratch run before CI). The lock
  range fell to 1.25 to 2.02 % of fsw. mc at slow_cold at code 7 read a worst phase of 1.12 %
  over the first 8 samples before it was stopped for CI.
- The integrator adds 0.2 mA to the idle current (0.829 mA at tt in cal).
- With the final circuits cal chose codes 6, 2, 0 and 13 at tt, slow_cold, slow_hot and fast_cold
  (296.40, 298.58, 296.82 and 299.21 kHz, 110.26, 130.73, 112.86 and 97.76 us after a release at
  20 us, 127.86 us at slow_hot after a release at 5 us). slow_hot sits on the bank's end. Cause:
  the new comparator's delay follows VDD less than the old one's, so the corners now need Cfb
  over a span of 1.84 (16.15 units at slow_hot to 29.75 at fast_cold at the 295.4 kHz threshold),
  and codes 1 to 14 would need slow_hot's unit below 0.950 and fast_cold's above 0.960 of today's.
  No unit does both. The unit was left at 77.4 um, where slow_hot trims 2.8 kHz above the 294 kHz
  of the project's trim row and fast_cold has two codes in hand. Bringing both ends back inside
  the bank needs a comparator delay that follows VDD as the first one did; that was not tried.
- slow_cold spent one more count on its last trial than before (130.73 us against 115.20 us with
  the first comparator), with counts of 131, 130 and 129 at code 2 sitting on the keep threshold.

## Calibration under drift at reset release (rtl/cal_ctrl.sv, tb/cal_ctrl_tb.sv, cal; signoff sim and Icarus, 2026-12-24)
- Failing case (the fifth round of the design review, Z1, on the circuits of c20ca05): supplies,
  VCM and IBIAS ramped over 100 us, reset released at 110 us, tt. The first count at code 8 read
  129 cycles against a settled 131.8 and kept bit 3 at once; the search ended at code 8, 291.31 kHz.
  Cause: a count at or under the threshold kept its bit at once, and any later pair of counts at
  or under 260 cycles kept it too, so a count that a loop still slowing down reads low decided.
- Attempt 1: keep at once only on a count that no longer rises (a later count kept at or under
  the threshold less a cycle only where it had not risen from the count before). In the logic
  testbench it decided every case as the final rule does and only spent a count more in cases
  where counts step by the counter's own cycle (f0 261 kHz, settled: 9 counts in place of 8), so
  it was dropped: a later count that reaches the threshold less a cycle followed a first count
  that the margin below turned away, so it has risen by a cycle at most.
- Attempt 2, adopted: a trial's first count keeps only MARGIN = 2 cycles under the threshold
  (127 cycles against 129 for a later count); the pair of two counts decides only at the trial's
  last count, and only where the last count fell by a cycle at most; where it fell by more, the
  last count less 5/4 of its fall decides. A last count that rose can't keep (the count before it
  kept nothing, so it was at or over the threshold), so the extrapolation of a rise that the first
  cut carried was unreachable and was taken out. The drift that the rule decides right is stated
  in the RTL: a fall that shrinks to 5/9 or less a count, and a rise of which less than MARGIN
  cycles is still to come at a first count and less than a cycle at a later one.
- The testbench's loop model got a drift of either sign at release: every period off its settled
  value by 2 or 5 % relaxing with 5, 15 or 50 us, each swept over f0 236 to 380 kHz with the 7 %
  dump decaying with 9 us. Within 5 % relaxing with 5 us and 2 % with 15 us every check holds;
  the slower sweeps are listed: cases with listed misses at -5 % over 50 us 72, -2 % over 50 us 4,
  +2 % over 50 us 33, +5 % over 15 us 3, +5 % over 50 us 97, every other sweep 0. Every case of
  every sweep trims within the binding 276 to 324 kHz. Logic bench: 65,191 checks passed, 0 failed;
  reset test 14 passed (Icarus, this commit's RTL).
- The testbench did not exercise the last count's extrapolated fall: taking REACH_Q's term out of
  that line changed no output. Cause: the sweeps' tails settle before a trial's fourth or sixth
  count. Fix: two cases with a start-up tail settling with 20 us (f0 289.0 kHz with no dump,
  294.5 kHz with the 7 % dump), where the extrapolated last count decides as the settled count
  does (codes 5, 297.3 and 302.9 kHz). A sweep at that tail is beyond the rule's stated drift:
  531 of its checks fail (scratch run, not in the bench).
- One-line faults on a scratch copy of the RTL, each run through the whole final testbench
  (Icarus), every one failing it: MARGIN left out of the first count's keep 1 failed check (f0
  295.5 kHz with the start-up tail, a bit decided on an inconclusive count); the later count's keep
  at the threshold itself 25; the fall left out of the drop rule 115; the last count's fall term
  left out 4; the extrapolation from a fall of one cycle in place of two 27; '<' for '<=' in the
  last count's pair 151.

## What drifts after a slow supply ramp (tt, 100 us ramp; ngspice on a scratch deck of the cal bench's circuits with fixed codes, 2026-12-24)
- Runs: the cal bench's harness and extracted core at tt with supplies, VCM and IBIAS ramped over
  100 us, no logic, code 15 with HOLD high (the reset state) and code 8 with HOLD low, to 260 us,
  with the bias, VCM, integrator, feedback-pole and comparator nodes saved; and the same to 200 us
  with every node saved from 90 us.
- The period rises after the ramp's end: code 8 66.47, 67.34, 67.59, 67.75 and 67.85 cycles at 104,
  112, 120, 130 and 180 us; code 15 76.37, 76.75, 76.96, 77.11 and 77.21. The shortfall relaxes
  with about 10 us at code 8 and 12 us at code 15, in the ratio of the two codes' Cfb (1.29).
- What does not move after 104 us: IBIAS and the four mirror outputs, VCM at the pin, X and the
  integrator's tail and second stage, F's and K's means, the floating plates' means, each within
  1 mV; the comparator's delay (29.87 to 29.81 ns rising, 31.24 to 31.17 ns falling at code 8) and
  the gate driver's (5.27 and 5.22 ns). The comparator's stage tails move 1 to 10 mV without moving
  its delay. Both halves of the period grow alike (duty 50.0 %), and F's swing between the output's
  edges grows with the period (code 8: 262.7 to 267.6 mV).
- Cause: the loop's own limit cycle, not a block's operating point. While the supply ramps, the
  output's square wave grows and F's triangle reaches its amplitude through the feedback pole, so
  when the ramp stops the swing and the period settle with the pole, Cfb (RfbA || RfbB) = 7.2 us
  at code 8 and 9.3 us at code 15, slowed a little by the loop. At the ramp's end the period is
  2.7 % short at code 8 and 1.3 % at code 15.
- No block was changed for it: the pole's time constant sets fsw with the comparator's delay
  (T^2 about 48 tau td) and its resistors set the noise, so it can't be shortened without giving
  one of them up. The logic takes it instead. At a release 10 us after the ramp's end the period
  is about 1 % short at code 8 and still relaxing with 10 us, against the testbench's sweeps, which
  decide every case right up to 5 % relaxing with 5 us and 2 % relaxing with 15 us; the cal runs
  with this ramp (fsw_trim_ramp and the runs of make cal-ramp, README) give the transistors' answer.

## Sources, wire loads and the trim re-centred (cal, cal_tone; signoff sim, 2026-12-24 and 25)
- The codec's source impedances in the harness (100 ohm on each input, VCM through 10 ohm with
  100 nF at the pin) moved nothing that the cal bench measures at tt: 296.396 kHz at code 6 and
  0.8287 mA idle (scratch run with them alone, on the cells of the CI run of 1928a32), against
  296.40 kHz and 0.829 mA in that CI run.
- The estimated wire loads then put tt's count at code 6 on the logic's threshold: 129, 130, 130
  and 130 cycles after a 100 us ramp (295.41 kHz), and 132, 130, 131 and 130 in cal_tone, which
  dropped bit 0 on its last pair of 261 cycles and ended at code 5 against the committed typical
  code 6, so cal_tone_code would have failed. Cause: the wire loads lowered fsw at tt by about
  1 kHz (0.33 %; which load moved it most was not separated), where tt had sat 0.3 % over the
  threshold before. Fix: the trim centred again with the wiring in place, every
  bank unit and the fixed part at 76.5 um in place of 77.4 um (Cfb 2.3 % less at every code), so
  that tt's count sits about 1.5 cycles under the threshold: counts of 130 and 129 at code 6 and
  132 and 132 at code 7, 298.985 kHz, and cal_tone at code 6 again.

## Time-outs of the ramp runs (clean-clone CI and make cal-ramp, 2026-12-25)
- A first clean-clone CI run of this landing was stopped after 47 min: its 260 us cal runs took 31
  to 39 min with eight runs side by side (435,000 to 490,000 iterations, 1,863 to 2,370 s of
  analysis), so the 350 us runs of the ramp rows would have passed the cal bench's 40 min
  time-out, and make cal-ramp had already timed out at slow_cold and slow_cold_high with ten runs
  side by side. Fix: the cal bench's time-out at 90 min (cal_tone's at 60). An mc sample took
  234,243 to 244,553 iterations, as before, but 1,234 to 1,316 s of analysis against 529 s for
  sample 1 in the CI of 1928a32: the machine ran slower per iteration in this session. Run again
  with the 90 min time-out, eight runs side by side (signoff sim, 2026-12-25), slow_cold and
  slow_cold_high finished in 2,012 and 1,969 s of analysis (576,761 and 558,648 iterations):
  code 2, 301.05 and 299.27 kHz.
- The hand-in CI run of 94b774e failed after 7,185 s: at slow_cold the model bench's command
  had not finished after its 15 min time-out, so the rows thd_stretch and noise had no value
  there (the part of that run's output on record names no other failure). The whole-driver idle
  run inside the bench is its cost: alone on a quiet machine the bench took 561 s at slow_cold,
  481 s of it that run (172,302 iterations; signoff sim, 2026-12-25), and with eight runs side by
  side on a machine slower per iteration it passes 15 min. Fix: the model bench's time-out at
  45 min. In the CI of 67a956a the same run took 690 s of analysis there, and the bench read
  22.58 uV and 0.00447 %, within the stretch rows.

## CI's wall time (ngspice on the CI's decks, signoff sim and clean-clone CI, 2026-12-25)
- The hand-in CI run of 6401edc did not finish within its 7,200 s: the part of its output on record
  ends inside backphasedriver's spec check. The clean-clone run of 67a956a, with the same
  simulations, took 117.0 min here. Its iterations had not grown (an mc sample 222,990 to 248,374,
  as in the CI of 1928a32), but the machine's rate had: sample 1's deck at slow_cold ran 3.1 to 3.4
  ms an iteration alone over its first 12 to 60 us, and the same deck on 1928a32's circuits 3.67 ms,
  against about 2.2 ms with eight runs side by side in the CI of 1928a32. The circuits did not make
  the difference, and the source impedances and wire loads moved neither the iterations nor the
  time of a 12 us run.
- Where the time goes (callgrind over a 4 us run; rusage over 12 us): the PSP model's evaluation is
  43 % of the instructions and its pow, exp and log about 15 % more; factoring the 2,117 equations
  is a quarter of the analysis. In sample 1's last 40 us, 64 % of the 22,227 time points lie within
  20 ns of an output edge (about 330 an edge, where the output swings 2.5 V in 0.2 ns with up to
  264 mA from VDD), and 28 % far from the edges sit at the 5 ns cap.
- Tried and not adopted, on the CI's decks of mc samples 1, 6, 14 and 27 and eff:
  - mc at a 20 ns cap took 193,153 to 196,774 iterations against 230,193 to 237,300 in samples 1, 6
    and 14, but read the phase 0.03 to 0.08 % lower (sample 1: 0.372 against 0.456 %; sample 14:
    0.709 against 0.746 %) and fsw 0.04 to 0.07 % lower, so the phase row would read low.
  - method = trap with the 20 ns cap stopped with 'timestep too small' on a clamp diode (dmain of
    xdn1 or xdp1) in samples 6, 14 and 27, at 67 to 98 us, as trap stopped on sample 2 before.
  - eff at a 20 ns cap in place of 10: efficiency within 0.003 %, 2 to 5 % fewer iterations.
  - Shorter mc and eff runs, read on the CI's raw files of 67a956a cut short: at slow_cold an mc
    sample's fsw still rises 0.1 % from 120 to 140 us and the worst phase reads 1.44 % at 125 us
    against 1.49 % at 140 us; eff's efficiency moves 0.07 % from 130 to 140 us at slow_cold. Both
    lengths stay.
- Fix, in two parts. The cal and cal_tone decks stop after DONE (ngspice's stop and resume): cal
  100 us after it, 50 us of settling and at least ten periods for the idle figures, cal_tone 5 us
  after it, since only the code is read. A run whose DONE never rises, or that has a second reset,
  runs to tstop as before. cal at tt: 373,401 iterations against 434,987, code 6 and 109.53 us as
  before, 298.987 against 298.985 kHz and 0.829435 against 0.829493 mA; cal_tone at tt: 200,303
  iterations, code 6. The four long runs (cal_tone, the early release and the two ramp runs) came
  last in signoff's order, after the locked rows, and in the CI of 67a956a started 80 to 84 min in,
  then ended the run with four or fewer runs active for 20 min. Their rows now stand in
  signoff/release.toml, which make test runs beside backphasedriver and core.
- Result: the clean-clone CI run of ed29890 (2026-12-25) passed with SIGNOFF PASS for the three
  configurations in 100.6 min of wall time and 742.3 CPU-minutes, against 117.0 min and 780.8 for
  67a956a; release ended 49.6 min in. cal chose the same codes in the same times at every corner,
  and its trimmed fsw moved by at most 0.015 kHz (slow_hot after the ramp, 299.105 against 299.12
  kHz). With ten runs side by side for the first 50 min an mc sample ran 5.1 ms an iteration.
- mc at a 10 ns cap, in the clean-clone run of d753c1b: all 30 samples ran and locked, in 189,838
  to 220,997 iterations (11 to 15 % fewer), but the phase read 0.02 to 0.14 % lower than at 5 ns
  (sample 27, the worst: 1.445 against 1.487 %), the offset moved by -0.39 to +0.10 mV and the
  largest gap rose from 0.022 to 0.037 %. The cap stays 5 ns, as in ed29890. That run took
  87.7 min and 666.6 CPU-minutes (backphasedriver 586.3, release 69.1, core 6.9).
- The unit tests and the logic testbench, about 3.5 min ahead of the configurations in the CI of
  ed29890, run beside them from d753c1b on, the testbench in a folder of its own, since signoff's
  logic bench builds the testbenches afresh in build/cal_ctrl. The configurations then started
  1 min into .ci/run, against 4.5 min in the run of ed29890.
