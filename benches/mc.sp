mc: whole driver at the typical code, idle, one mismatch sample
.param t_ramp=10u
.param vdd=2.7 vddd=1.08
.include harness.inc
.include fixed_code.inc
Vinp inp vcm 0
Vinn inn vcm 0

* phase and offset settle last: at slow_cold the worst samples read within 0.03 % and 0.08 mV of
* their 170 us values by 140 us, so the run ends there and the final ten periods are judged
* the step cap stays 5 ns: at 10 ns the phase between the polarities read up to 0.14 % lower
* over the 30 samples, and at 20 ns up to 0.08 % lower in the three tried
.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
tran 5n 140u
rusage trantime traniter tranpoints
write mc.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
.endc
.end
