cal_tone: calibration with a -6 dBFS 1 kHz tone at the input, at its peak at reset release
.param t_ramp=10u
.param vdd=3.3 vddd=1.2
.param tstop=175u
.param t_release=20u
.csparam vddd={vddd}
.csparam tstop={tstop}
.include harness.inc
.include typical_code.inc
.csparam typical_code={code}

* 0.25 V peak differential, cosine peak at 20 us
Vinp inp vcm SIN(0 0.125 1k 0 0 82.8)
Vinn inn vcm SIN(0 0.125 1k 0 0 262.8)

Vrst rst_n 0 PWL(0 0 {t_release} 0 {t_release + 10n} {vddd})
.include cal_logic.inc
.control
save v(vdd) v(vcm) v(inp) v(inn) v(outp) v(outn) v(done) v(rst_n) v(hold) v(code3) v(code2) v(code1) v(code0) v(xdut.xp.xf.f) v(xdut.xn.xf.f) v(sense) v(tick) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
* the code is final at DONE, so the run stops 5 us after it, or at tstop where DONE never rises
stop when v(done) > 0.9
tran 20n $&tstop
let t_now = time[length(time) - 1]
let at_done = (t_now lt tstop - 1u) * (v(done)[length(time) - 1] gt 0.9)
if at_done
  delete all
  let t_end = t_now + 5u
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
let code_diff = code - typical_code
print cal_time_us code code_diff

let fp = v(xdut.xp.xf.f)
let fn = v(xdut.xn.xf.f)
write cal_tone.raw v(vdd) v(vcm) v(inp) v(inn) v(outp) v(outn) fp fn v(done) v(hold) v(sense) v(code3) v(code2) v(code1) v(code0)
.endc

.include cal_counts.inc
.end
