mc: whole driver at the typical code, idle, one mismatch sample
.param vdd=2.7 vddd=1.08
.include harness.inc
.include fixed_code.inc
Vinp inp vcm 0
Vinn inn vcm 0

* the loop settles with a time constant of 7 to 9 us after its start, so only edges after 120 us
* are judged and the run ends ten slow periods later; the step cap is 5 ns, since at 10 ns one
* sample in 30 at slow_cold stopped with 'timestep too small' on ibias
.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
tran 5n 170u
rusage trantime traniter tranpoints
write mc.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
.endc
.end
