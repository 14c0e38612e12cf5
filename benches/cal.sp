* cal: the whole driver with its calibration logic (rtl/cal_ctrl.sv through d_cosim), idle after DONE
* Supplies ramp from zero (harness.inc), RST_N rises at 20 us, the 19.2 MHz clock comes from the
* bench. The logic's outputs enter the driver through dac bridges at VDDD levels, scaled by the VDDD
* ramp so the low-voltage inverters of the level shifter never see more than their supply; SENSE
* leaves through an adc bridge at VDDD/2. Every bridge and the d_cosim instance have explicit delays.
* Figures: cal_time_us (reset release to DONE) and code here; fsw_khz, gap_pct, phase_pct, idle_ma,
* vmax_v from the post script over the final ten periods (python -m backphasedriver.fsw).
.param vdd=3.3 vddd=1.2
.param tclk={1/19.2meg}
.csparam vddd={vddd}
.include harness.inc
Vinp inp vcm 0
Vinn inn vcm 0

Vrst rst_n 0 PWL(0 0 20u 0 20.01u {vddd})
Vclk clk 0 PULSE(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})
Aadc [sense rst_n clk] [d_sense d_rst_n d_clk] adc_vddd
.model adc_vddd adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
Acal [d_sense d_rst_n d_clk] [d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_done d_hold d_c3 d_c2 d_c1 d_c0] cal_ctrl
.model cal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl/cal_ctrl.vvp"] delay=100p
Adac [d_done d_hold d_c3 d_c2 d_c1 d_c0] [done hold_l c3_l c2_l c1_l c0_l] dac_vddd
.model dac_vddd dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n
* The logic's levels follow the VDDD ramp: 0 to 1 from the bridge times v(vddd).
Bhold hold 0 V = v(hold_l) * v(vddd)
Bc3 code3 0 V = v(c3_l) * v(vddd)
Bc2 code2 0 V = v(c2_l) * v(vddd)
Bc1 code1 0 V = v(c1_l) * v(vddd)
Bc0 code0 0 V = v(c0_l) * v(vddd)
Rdone done 0 1meg

.option method=gear reltol=1e-4
.control
save v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) v(done) v(rst_n) v(hold) v(code3) v(code2) v(code1) v(code0) v(xdut.xp.xf.f) v(xdut.xn.xf.f) v(sense) v(xdut.xp.xc.gp) v(xdut.xp.xc.gn) v(xdut.xn.xc.gp) v(xdut.xn.xc.gn)
tran 2n 170u
meas tran t_rel when v(rst_n) = 0.6 rise=1
meas tran t_done when v(done) = 0.5 rise=1
let cal_time_us = (t_done - t_rel) * 1e6
let last = length(time) - 1
let code = 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
print cal_time_us code
let gpp = v(xdut.xp.xc.gp)
let gnp = v(xdut.xp.xc.gn)
let gpn = v(xdut.xn.xc.gp)
let gnn = v(xdut.xn.xc.gn)
let fp = v(xdut.xp.xf.f)
let fn = v(xdut.xn.xf.f)
write cal.raw v(vdd) v(vcm) i(vvdd) i(vvcm) v(outp) v(outn) v(la) v(lm) v(lb) gpp gnp gpn gnn fp fn v(done) v(hold) v(sense) v(code3) v(code2) v(code1) v(code0)
.endc
.end
