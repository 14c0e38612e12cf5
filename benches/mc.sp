* mc: the whole driver, no logic, CODE fixed at the committed typical code from t = 0, idle
* (inputs at VCM). One mismatch sample a run (the seed comes from signoff or the runner).
* Figures from the post script (python -m backphasedriver.fsw): locked, gap_pct, phase_pct,
* offset_mv, fsw_khz over the final ten periods.
.param vdd=2.7 vddd=1.08
.include harness.inc
.include fixed_code.inc
Vinp inp vcm 0
Vinn inn vcm 0
.option method=gear reltol=1e-4
.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
tran 2n 80u
write mc.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb)
.endc
.end
