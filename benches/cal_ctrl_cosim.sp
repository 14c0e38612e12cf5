cal_ctrl_cosim: cal_ctrl through d_cosim (Icarus) against a behavioural oscillator
* Proves the d_cosim path of the calibration (architecture.md, Calibration): rtl/cal_ctrl.sv runs in
* ngspice through build/cal_ctrl/cal_ctrl.vvp (make build/cal_ctrl/cal_ctrl.vvp, rtl/cal_ctrl.mk),
* one input vector {sense, rst_n, clk} and one output vector {count[10:0], done, hold, code[3:0]}
* (d_cosim: first bit listed = MSB of the vector), bridges at VDDD levels with explicit delays.
* The loop is a phase integrator: V(ph) counts cycles at fsw = f0 / sqrt(Cfb/C0), with
* Cfb = 0.72 + 0.045 code (R7) through a 0.5 us lag (the loop's settling after a code change).
* Figures: cal_time_us (reset release to done), code, count (last count), fsw_khz (after done).

.param vdd=3.3 vddd=1.2
.param f0=275k            ; untrimmed fsw at C0: code 2 (305.6 kHz) clear of the 256-count boundary
.param tclk={1/19.2meg}
.csparam vddd={vddd}

* supplies and pins: VDDD ramps from 0 in 10 us, RST_N rises at 20 us, 19.2 MHz clock
Vvddd vddd 0 PWL(0 0 10u {vddd})
Vrst rst_n 0 PWL(0 0 20u 0 20.01u {vddd})
Vclk clk 0 PULSE(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})

* behavioural loop: Cfb from the code (dac outputs), the phase integrator and the squarer
Bcf cfi 0 V = 0.72 + 0.045 * (8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vddd}
Rcf cfi cf 1k
Ccf cf 0 0.5n              ; 0.5 us lag: the loop's settling after a code change
Bph 0 ph I = {f0} * 1u / sqrt(max(v(cf), 0.1)) * v(vddd) / {vddd}
Cph ph 0 1u                ; V(ph) in cycles: 1 uA per 1 uF per Hz
Rph ph 0 1e15              ; DC path only
Bsense sense 0 V = v(vddd) * 0.5 * (1 + tanh(100 * sin(2 * pi * v(ph))))

* bridges at VDDD levels, explicit delays
Aadc [sense rst_n clk] [d_sense d_rst_n d_clk] adc_vddd
.model adc_vddd adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
Acal [d_sense d_rst_n d_clk] [d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_done d_hold d_c3 d_c2 d_c1 d_c0] cal_ctrl
.model cal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl/cal_ctrl.vvp"] delay=100p
Adac [d_done d_hold d_c3 d_c2 d_c1 d_c0] [done hold c3 c2 c1 c0] dac_vddd
Acnt [d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] [k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] dac_vddd
.model dac_vddd dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=1n t_fall=1n
Rdone done 0 1meg
Rhold hold 0 1meg

.control
save v(ph) v(done) v(hold) v(rst_n) v(c3) v(c2) v(c1) v(c0) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
tran 2n 160u 0 10n
let half = vddd / 2
* sentinels: a failed measure leaves these values, so a missing done shows as a negative figure
let t_rel = -1
let t_done = -1
meas tran t_rel when v(rst_n) = half rise=1
meas tran t_done when v(done) = half rise=1
let cal_time_us = (t_done - t_rel) * 1e6
meas tran ph1 find v(ph) at=140u
let last = length(time) - 1
let fsw_khz = (v(ph)[last] - ph1) / (time[last] - 140u) / 1k
* final code and last count from the dac outputs at the last point (bit values rounded)
let code = floor(8*v(c3)[last]/vddd + 0.5) + floor(4*v(c2)[last]/vddd + 0.5) + floor(2*v(c1)[last]/vddd + 0.5) + floor(v(c0)[last]/vddd + 0.5)
let count = 0
let kw = 1
foreach bit k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10
  let count = count + kw * floor(v($bit)[last] / vddd + 0.5)
  let kw = 2 * kw
end
print cal_time_us code count fsw_khz
.endc
.end
