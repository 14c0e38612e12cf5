model_driver: whole driver idle at the calibrated code, for the model's switching frequency
.include @header@
.include @netlist@
.include @root@/cells/polarity.spice
.include @root@/cells/driver.spice
.param code=@code@

* supplies and bias, ramped from zero
Vvdd vdd 0 pwl(0 0 10u {vdd})
Vvddd vddd 0 pwl(0 0 10u {vddd})
Vvcm vcm 0 pwl(0 0 10u {vdd/2})
Ibias vdd ibias pwl(0 0 10u 10u)
Cbias ibias 0 2p

* bank at the code the model bench found by the calibration rule, HOLD low
Vc3 code3 0 pwl(0 0 10u {vddd*floor(code/8)})
Vc2 code2 0 pwl(0 0 10u {vddd*(floor(code/4)-2*floor(code/8))})
Vc1 code1 0 pwl(0 0 10u {vddd*(floor(code/2)-2*floor(code/4))})
Vc0 code0 0 pwl(0 0 10u {vddd*(code-2*floor(code/2))})
Vhold hold 0 0

* load, with 0.5 ohm of wiring and bond in each leg
Rwp outp la 0.5
Rload la lm 32
Lload lm lb 100u
Rwn lb outn 0.5
Cpadp outp 0 5p
Cpadn outn 0 5p

Vinp inp vcm 0
Vinn inn vcm 0
XDUT vdd 0 vddd inp inn outp outn vcm ibias code3 code2 code1 code0 hold sense driver

* the loop starts about 25 us into the run and settles with a 7 to 10 us constant; fsw is within
* 0.1 % of its settled value from about 95 us, and the run ends ten slow periods after 100 us
.control
save v(vdd) v(outp) v(outn)
tran @tstep@ @tstop@
rusage trantime traniter tranpoints
write model_driver.raw v(vdd) v(outp) v(outn)
.endc
.end
