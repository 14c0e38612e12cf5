cal_tone: calibration with a -6 dBFS 1 kHz tone at the input, at its peak at reset release
.param vdd=3.3 vddd=1.2
.param tstop=175u
.csparam vddd={vddd}
.csparam tstop={tstop}
.include harness.inc
.include typical_code.inc
.csparam typical_code={code}

* 0.25 V peak differential, cosine peak at 20 us
Vinp inp vcm SIN(0 0.125 1k 0 0 82.8)
Vinn inn vcm SIN(0 0.125 1k 0 0 262.8)

* reset and clock
Vrst rst_n 0 PWL(0 0 20u 0 20.01u {vddd})
Vosc osc_cntl 0 1
Aosc osc_cntl d_clk osc_19m2
.model osc_19m2 d_osc cntl_array=[0 2] freq_array=[19.2meg 19.2meg] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p

* logic and bridges
* The logic's outputs leave 25 ns after the event that caused them, longer than the largest time
* step: Icarus cannot step back, and with a shorter delay d_cosim cut back steps that Icarus had
* already passed and the run logged time reversals. The dac edges are 5 ns: with 1 ns edges an
* up-shifter's latch stopped the run with 'timestep too small' at a code change.
Aadc [sense rst_n] [d_sense d_rst_n] adc_vddd
.model adc_vddd adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
Acal [d_sense d_rst_n d_clk] [d_tick d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_done d_hold d_c3 d_c2 d_c1 d_c0] cal_ctrl
.model cal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl/cal_ctrl.vvp"] delay=25n
Adac [d_done d_hold d_c3 d_c2 d_c1 d_c0] [done hold_l c3_l c2_l c1_l c0_l] dac_vddd
Acnt [d_tick d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] [tick k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] dac_vddd
.model dac_vddd dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=5n t_fall=5n

* Scale the logic's outputs by v(vddd): the level shifter's low-voltage inverters must never
* see more than their own supply during the ramp.
Bhold hold 0 V = v(hold_l) * v(vddd)
Bc3 code3 0 V = v(c3_l) * v(vddd)
Bc2 code2 0 V = v(c2_l) * v(vddd)
Bc1 code1 0 V = v(c1_l) * v(vddd)
Bc0 code0 0 V = v(c0_l) * v(vddd)
Rdone done 0 1meg
Rtick tick 0 1meg

.option method=gear reltol=1e-4
.control
save v(vdd) v(vcm) v(inp) v(inn) v(outp) v(outn) v(done) v(rst_n) v(hold) v(code3) v(code2) v(code1) v(code0) v(xdut.xp.xf.f) v(xdut.xn.xf.f) v(sense) v(tick) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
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
let code_diff = code - typical_code
print cal_time_us code code_diff

* every count, the code it ran at and the mean and swing of each F over its window
let fp = v(xdut.xp.xf.f)
let fn = v(xdut.xn.xf.f)
let tickd = v(tick) gt 0.5
let n = length(tickd)
let toggles = abs(tickd[1,n-1] - tickd[0,n-2])
let ncounts = mean(toggles) * length(toggles)
let k = 1
while k le ncounts
  meas tran t_k when v(tick) = 0.5 cross=$&k
  let t_read = t_k + 10n
  let count = 0
  let weight = 1
  foreach bit k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10
    meas tran b_k find v($bit) at=$&t_read
    let count = count + weight * (b_k gt 0.5)
    let weight = 2 * weight
  end
  let t_start = t_k - count / 19.2meg
  let t_code = t_start + 200n
  meas tran c3_k find v(code3) at=$&t_code
  meas tran c2_k find v(code2) at=$&t_code
  meas tran c1_k find v(code1) at=$&t_code
  meas tran c0_k find v(code0) at=$&t_code
  let code_k = 8*(c3_k gt 0.6) + 4*(c2_k gt 0.6) + 2*(c1_k gt 0.6) + (c0_k gt 0.6)
  meas tran fp_mean avg fp from=$&t_start to=$&t_k
  meas tran fn_mean avg fn from=$&t_start to=$&t_k
  meas tran fp_pp pp fp from=$&t_start to=$&t_k
  let t_us = t_k * 1e6
  let fp_mv = fp_mean * 1e3
  let fd_mv = (fp_mean - fn_mean) * 1e3
  let fpp_mv = fp_pp * 1e3
  echo "count $&k ends $&t_us us: code $&code_k, $&count cycles; F_P mean $&fp_mv mV, swing $&fpp_mv mV; F_P - F_N $&fd_mv mV"
  let k = k + 1
end

write cal_tone.raw v(vdd) v(vcm) v(inp) v(inn) v(outp) v(outn) fp fn v(done) v(hold) v(sense) v(code3) v(code2) v(code1) v(code0)
.endc
.end
