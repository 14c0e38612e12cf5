* harness: what the cal, mc and eff benches share: the cells, the supplies ramped from zero, the
* bias current, the load and its wiring, and the driver. The deck that includes it drives INP and
* INN, and CODE3..0 and HOLD (the logic in cal, fixed sources in mc and eff).
*
* Every run ramps VDD from 0 to {vdd} in 10 us, VDDD to {vddd} alike; VCM = VDD/2 and IBIAS
* (10 uA, drawn from VDD) follow the ramp; no .ic, no uic (architecture, benches).
.include ../cells/integrator.spice
.include ../cells/comparator.spice
.include ../cells/gate_driver.spice
.include ../cells/output_leg.spice
.include ../cells/fb_pole.spice
.include ../cells/level_shift.spice
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/polarity.spice
.include ../cells/driver.spice

Vvdd vdd 0 pwl(0 0 10u {vdd})
Vvddd vddd 0 pwl(0 0 10u {vddd})
Vvcm vcm 0 pwl(0 0 10u {vdd/2})
Ibias vdd ibias pwl(0 0 10u 10u)
* Load: 0.5 ohm of wiring and bond in each leg (extraction does not give it), 32 ohm + 100 uH.
Rwp outp la 0.5
Rload la lm 32
Lload lm lb 100u
Rwn lb outn 0.5
* Pad and ESD capacitance at each output pin (5 pF). Without it the body-diode edges of the
* inductive load in dead time stop the transient with 'timestep too small' (eff at tt, design notes).
Cpadp outp 0 5p
Cpadn outn 0 5p

XDUT vdd 0 vddd inp inn outp outn vcm ibias code3 code2 code1 code0 hold sense driver
