cal_ctrl_cosim: cal_ctrl through d_cosim (Icarus) against a behavioural oscillator
.param vdd=3.3 vddd=1.2
.param f0=275k
.csparam vddd={vddd}

* supply, reset and clock
Vvddd vddd 0 PWL(0 0 10u {vddd})
Vrst rst_n 0 PWL(0 0 20u 0 20.01u {vddd})
Vosc osc_cntl 0 1
Aosc osc_cntl d_clk osc_19m2
.model osc_19m2 d_osc cntl_array=[0 2] freq_array=[19.2meg 19.2meg] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p

* loop: Cfb from the code with a 0.5 us lag, a phase integrator in cycles, and the squarer
Bcf cfi 0 V = 0.72 + 0.045 * (8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vddd}
Rcf cfi cf 1k
Ccf cf 0 0.5n
Bph 0 ph I = {f0} * 1u / sqrt(max(v(cf), 0.1)) * v(vddd) / {vddd}
Cph ph 0 1u
Rph ph 0 1e15
Bsense sense 0 V = v(vddd) * 0.5 * (1 + tanh(100 * sin(2 * pi * v(ph))))

* logic and bridges
Aadc [sense rst_n] [d_sense d_rst_n] adc_vddd
.model adc_vddd adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
Acal [d_sense d_rst_n d_clk] [d_fault d_tick d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_done d_hold d_c3 d_c2 d_c1 d_c0] cal_ctrl
.model cal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl/cal_ctrl.vvp"] delay=25n
Adac [d_fault d_done d_hold d_c3 d_c2 d_c1 d_c0] [fault done hold c3 c2 c1 c0] dac_vddd
Acnt [d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] [k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] dac_vddd
.model dac_vddd dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=1n t_fall=1n
Rdone done 0 1meg
Rhold hold 0 1meg
Rfault fault 0 1meg

.control
save v(ph) v(done) v(fault) v(hold) v(rst_n) v(c3) v(c2) v(c1) v(c0) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
tran 20n 200u
let half = vddd / 2

* sentinels: a missing done shows as a negative time
let t_rel = -1
let t_done = -1
meas tran t_rel when v(rst_n) = half rise=1
meas tran t_done when v(done) = half rise=1
let cal_time_us = (t_done - t_rel) * 1e6
meas tran ph1 find v(ph) at=180u
let last = length(time) - 1
let fsw_khz = (v(ph)[last] - ph1) / (time[last] - 180u) / 1k

* final code and last count
let code = floor(8*v(c3)[last]/vddd + 0.5) + floor(4*v(c2)[last]/vddd + 0.5) + floor(2*v(c1)[last]/vddd + 0.5) + floor(v(c0)[last]/vddd + 0.5)
let count = 0
let weight = 1
foreach bit k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10
  let count = count + weight * floor(v($bit)[last] / vddd + 0.5)
  let weight = 2 * weight
end
let watchdog = floor(v(fault)[last] / vddd + 0.5)
print cal_time_us code count fsw_khz watchdog
.endc
.end
