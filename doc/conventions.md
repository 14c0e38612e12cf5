# backphasedriver: conventions for cells and benches

## Files
- One block a file under cells/, hand-written SPICE: `cells/NAME.spice` holds `.subckt NAME ...` with
  the ports in the order of the plan's block table, a header comment (what it does, the budget line it
  meets, the bench that measures it), and each device on its own line with the reason for its size
  beside it (`; L = 1u: offset sigma, R8`). No .lib, no models, no .include in a cell file.
- Leaf blocks: integrator, comparator, gate_driver, output_leg, fb_pole, level_shift, bias.
  Levels above: core (comparator + gate_driver + output_leg), polarity, driver.
- Buses are written bit by bit, MSB first: CODE[3:0] is `CODE3 CODE2 CODE1 CODE0`.
- Every device on a VDD-level net is sg13_hv (sg13_hv_nmos, sg13_hv_pmos); sg13_lv only where all of
  its terminals stay within VDDD. Resistors rppd, capacitors cap_cmim. Matched devices are separate
  instances (mismatch is drawn per instance, not per m). Switching devices get ad/as/pd/ps or ng.
- Bias current convention: the bias block sinks each block's reference current out of that block's
  IB pin (5 uA nominal per IB); each block holds a diode-connected sg13_hv_pmos from IB to VDD and
  mirrors from it. The bench's IBIAS is 10 uA drawn from VDD into the bias block's IBIAS pin.
- Loop polarity: the integrator is inverting (VINT falls while X is pulled above VCM); CMP is high
  while VINT > VCM; OUT is high while CMP is high (GP low turns the PMOS on, GN high the NMOS).

## Benches
- Plain ngspice decks under benches/, one a file, a title line first. They hold no models and no
  .lib: `signoff sim signoff/backphasedriver.toml BENCH --corner tt [--samples N] [--at NAME=VALUE]
  [--out run/...]` adds the kit's corner sections, temperature, seed and the corner's parameters
  (vdd, vddd). A deck may hold `.param vdd=3.3 vddd=1.2` defaults; the corner's values win.
- `.include ../cells/NAME.spice` (relative to benches/) for every cell used.
- Transient runs ramp VDD from 0 to {vdd} in 10 us (VDDD to {vddd} alike); VCM = VDD/2 and IBIAS
  follow the ramp; no .ic, no uic. AC and .noise runs may start from an operating point; .noise
  runs take `.option sparse` (KLU breaks .noise).
- Figures are printed as `name = number` (meas, print or echo), in the unit their name ends with
  (`_ns`, `_mv`, `_db`, `_deg`, `_mhz`, `_ohm`, `_ua`, `_us`). A figure never rests on a measure
  that may fail.
- Save only the vectors needed (`save` in .control). `set num_threads=1` comes from signoff.
- Options that helped on SG13G2 transients: `.option method=gear reltol=1e-4`.
- Whole-driver transients run as `tran 10n STOP` with itl4 = 100 in the configuration's options.
  TSTEP caps the internal step, so `tran 2n` never steps more than 2 ns; at 10 ns truncation error
  sets the step at the edges, which take most of the time points. 20 ns stopped with 'timestep too
  small' on mismatch samples at slow_cold, 50 and 100 ns on nominal runs at tt.
