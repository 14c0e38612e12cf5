cal: the whole driver calibrated by cal_ctrl (d_cosim), idle after done
.param t_ramp=10u
.param vdd=3.3 vddd=1.2
.param t_release=20u
.param t_reset2=1
* at most 240 us after the release (260 us for the usual release at 20 us, or earlier)
.param tstop={t_reset2 < 1 ? t_reset2 + 212u : (t_release > 20u ? t_release + 240u : 260u)}
.param ibias_scale=1
.csparam vddd={vddd}
.csparam tstop={tstop}
.csparam t_reset2={t_reset2}
.include harness.inc
Vinp inp vcm 0
Vinn inn vcm 0

* IBIAS is 10 uA x ibias_scale, the harness's source and this one together
Ibias_trim vdd ibias pwl(0 0 {t_ramp} {10u*(ibias_scale-1)})

* reset released at t_release; a second reset of 2 us at t_reset2, past the run unless set
Vrst rst_n 0 PWL(0 0 {t_release} 0 {t_release + 10n} {vddd}
+ {t_reset2} {vddd} {t_reset2 + 10n} 0 {t_reset2 + 2u} 0 {t_reset2 + 2u + 10n} {vddd})
.include cal_logic.inc

.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) v(done) v(rst_n) v(hold) v(code3) v(code2) v(code1) v(code0) v(xdut.xp.xf.f) v(xdut.xn.xf.f) v(sense) v(xdut.xp.xc.gp) v(xdut.xp.xc.gn) v(xdut.xn.xc.gp) v(xdut.xn.xc.gn) v(tick) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
* the run stops 100 us after DONE (50 us of settling, then ten periods or more for the idle
* figures), and runs on to tstop where DONE never rises or a second reset follows
if t_reset2 gt tstop
  stop when v(done) > 0.9
end
tran 20n $&tstop
let t_now = time[length(time) - 1]
let at_done = (t_now lt tstop - 1u) * (v(done)[length(time) - 1] gt 0.9)
if at_done
  delete all
  let t_end = t_now + 100u
  stop when time > $&t_end
  resume
end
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

* second calibration: its time from the second release, and the code the first one left
if t_reset2 lt tstop
  let t_rel2 = -1
  let t_done2 = -1
  let t_first = t_reset2 - 1u
  meas tran t_rel2 when v(rst_n) = 0.6 rise=2
  meas tran t_done2 when v(done) = 0.5 rise=2
  meas tran f3 find v(code3) at=$&t_first
  meas tran f2 find v(code2) at=$&t_first
  meas tran f1 find v(code1) at=$&t_first
  meas tran f0 find v(code0) at=$&t_first
  let first_code = 8*(f3 gt 0.6) + 4*(f2 gt 0.6) + 2*(f1 gt 0.6) + (f0 gt 0.6)
  let recal_time_us = (t_done2 - t_rel2) * 1e6
  print first_code recal_time_us
end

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
