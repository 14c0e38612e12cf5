eff: whole driver at the typical code, static input for a modulation index of 0.5
.param t_ramp=10u
.param vdd=2.7 vddd=1.08 index=0.5
.include harness.inc
.include fixed_code.inc

* index x VDD/2 differential at gain 2 puts index x VDD across the bridge
Vinp inp vcm pwl(0 0 10u {index*vdd/4})
Vinn inn vcm pwl(0 0 10u {-index*vdd/4})

* efficiency over the final ten periods reads within 0.05 % of a 170 us run by 140 us
.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) v(xdut.xp.xc.gp) v(xdut.xp.xc.gn) v(xdut.xn.xc.gp) v(xdut.xn.xc.gn)
tran 10n 140u
rusage trantime traniter tranpoints
let gpp = v(xdut.xp.xc.gp)
let gnp = v(xdut.xp.xc.gn)
let gpn = v(xdut.xn.xc.gp)
let gnn = v(xdut.xn.xc.gn)
write eff.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) gpp gnp gpn gnn
.endc
.end
