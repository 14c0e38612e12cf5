* antiphase: the whole driver, no logic, CODE at the committed typical code, started in anti-phase
* (R1). No .ic: from 12 us to 45 us a differential square wave at 300 kHz, opposite on INP and INN,
* drives the two polarities 180 degrees apart; then the inputs return to VCM and the run goes on idle.
* Coupling must pull the polarities back into phase: the post script reads phase_pct and locked over
* the final ten periods (python -m backphasedriver.fsw antiphase.raw --after-us 60).
.param vdd=2.7 vddd=1.08
.include harness.inc
.include fixed_code.inc
Vinp inp vcm pulse(0 0.3 12u 10n 10n 1.657u 3.333u 10)
Vinn inn vcm pulse(0 -0.3 12u 10n 10n 1.657u 3.333u 10)
.option method=gear reltol=1e-4
.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
tran 2n 120u
write antiphase.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
.endc
.end
