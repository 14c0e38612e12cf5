cal_ibias: the cal bench with the bias current scaled by ibias_scale
.param vdd=3.3 vddd=1.2
.param tstop=260u
.param t_release=20u
.param ibias_scale=1
.csparam vddd={vddd}
.csparam tstop={tstop}
.include harness.inc
Vinp inp vcm 0
Vinn inn vcm 0

* beside the harness's 10 uA source, so that IBIAS is 10 uA x ibias_scale
Ibias_trim vdd ibias pwl(0 0 10u {10u*(ibias_scale-1)})

.include cal_logic.inc
.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) v(done) v(rst_n) v(hold) v(code3) v(code2) v(code1) v(code0) v(xdut.xp.xf.f) v(xdut.xn.xf.f) v(sense) v(xdut.xp.xc.gp) v(xdut.xp.xc.gn) v(xdut.xn.xc.gp) v(xdut.xn.xc.gn) v(tick) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
tran 20n $&tstop
rusage trantime traniter tranpoints

* sentinels: a missing done shows as a negative time
let t_rel = -1
let t_done = -1
meas tran t_rel when v(rst_n) = 0.6 rise=1
meas tran t_done when v(done) = 0.5 rise=1
let cal_time_us = (t_done - t_rel) * 1e6
let last = length(time) - 1
let code = 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
print cal_time_us code

let fp = v(xdut.xp.xf.f)
let fn = v(xdut.xn.xf.f)
let gpp = v(xdut.xp.xc.gp)
let gnp = v(xdut.xp.xc.gn)
let gpn = v(xdut.xn.xc.gp)
let gnn = v(xdut.xn.xc.gn)
write cal.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) gpp gnp gpn gnn fp fn v(done) v(hold) v(sense) v(code3) v(code2) v(code1) v(code0)
.endc

.include cal_counts.inc
.end
