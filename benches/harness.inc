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

* supplies and bias, ramped from zero over t_ramp (each deck sets it, 10 us unless a row says)
Vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vvddd vddd 0 pwl(0 0 {t_ramp} {vddd})
Vvcm vcm 0 pwl(0 0 {t_ramp} {vdd/2})
Ibias vdd ibias pwl(0 0 {t_ramp} 10u)
Cbias ibias 0 2p                ; pin and wiring

* the codec's sources: each deck's input sources sit between inp, inn and vcm, the codec's side
* A codec's line or DAC output: a buffer of a few ohms with a series resistor that keeps it
* stable against the pin and wiring. 100 ohm against each 135 k Rin is a gain error of 0.07 %,
* equal on both inputs.
Rsrcp inp inp_pin 100
Rsrcn inn inn_pin 100
* The codec's buffered VCM output, about 10 ohm, with 100 nF decoupling at the pin: tau 1 us,
* a tenth of the 10 us ramp. It carries the loop's switching current at idle and the mute's
* currents under HOLD.
Rvcm vcm vcm_pin 10
Cvcm vcm_pin 0 100n

* load, with 0.5 ohm of wiring and bond in each leg
Rwp outp la 0.5
Rload la lm 32
Lload lm lb 100u
Rwn lb outn 0.5

* pad and esd capacitance; without it the body-diode edges in dead time stop the transient
Cpadp outp 0 5p
Cpadn outn 0 5p

XDUT vdd 0 vddd inp_pin inn_pin outp outn vcm_pin ibias code3 code2 code1 code0 hold sense driver
