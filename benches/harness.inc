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

* supplies and bias, ramped from zero
Vvdd vdd 0 pwl(0 0 10u {vdd})
Vvddd vddd 0 pwl(0 0 10u {vddd})
Vvcm vcm 0 pwl(0 0 10u {vdd/2})
Ibias vdd ibias pwl(0 0 10u 10u)
Cbias ibias 0 2p                ; pin and wiring

* load, with 0.5 ohm of wiring and bond in each leg
Rwp outp la 0.5
Rload la lm 32
Lload lm lb 100u
Rwn lb outn 0.5

* pad and esd capacitance; without it the body-diode edges in dead time stop the transient
Cpadp outp 0 5p
Cpadn outn 0 5p

XDUT vdd 0 vddd inp inn outp outn vcm ibias code3 code2 code1 code0 hold sense driver
