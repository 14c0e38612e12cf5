* eff: the whole driver at the committed typical code, with a static differential input of VDD/4
* (gain 2: VDD/2 across the bridge, a modulation index of 0.5). Figures from the post script:
* efficiency_pct (power in the 32 ohm over supply power), pout_mw, pin_mw, fsw_khz, vmax_v.
.param vdd=2.7 vddd=1.08
.include harness.inc
.include fixed_code.inc
Vinp inp vcm pwl(0 0 10u {vdd/8})
Vinn inn vcm pwl(0 0 10u {-vdd/8})
.option method=gear reltol=1e-4
.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) v(xdut.xp.xc.gp) v(xdut.xp.xc.gn) v(xdut.xn.xc.gp) v(xdut.xn.xc.gn)
tran 2n 80u
let gpp = v(xdut.xp.xc.gp)
let gnp = v(xdut.xp.xc.gn)
let gpn = v(xdut.xn.xc.gp)
let gnn = v(xdut.xn.xc.gn)
write eff.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) gpp gnp gpn gnn
.endc
.end
