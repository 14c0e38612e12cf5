antiphase: whole driver at the typical code, started in anti-phase, then idle
.param t_ramp=10u
.param vdd=2.7 vddd=1.08
.include harness.inc
.include fixed_code.inc

* 300 kHz square wave, opposite on INP and INN from 12 to 45 us, forces the polarities 180 degrees
* apart; the coupling must pull them back into phase once the inputs return to VCM
* at slow_hot the phase falls from 8 % to 0.2 % between 65 and 115 us while the period still grows
* by 1 % in 8 us, so the run ends at 200 us and only edges after 140 us are judged: 95 us after the
* drive ends, as mc judges edges from about 96 us after the loop's first edge
Vinp inp vcm pulse(0 0.3 12u 10n 10n 1.657u 3.333u 10)
Vinn inn vcm pulse(0 -0.3 12u 10n 10n 1.657u 3.333u 10)

.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
tran 10n 200u
rusage trantime traniter tranpoints
write antiphase.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
.endc
.end
