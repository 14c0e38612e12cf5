* clock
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
Acal [d_sense d_rst_n d_clk] [d_fault d_tick d_k10 d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_done d_hold d_c3 d_c2 d_c1 d_c0] cal_ctrl
.model cal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl/cal_ctrl.vvp"] delay=25n
Adac [d_fault d_done d_hold d_c3 d_c2 d_c1 d_c0] [fault done hold_l c3_l c2_l c1_l c0_l] dac_vddd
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
Rfault fault 0 1meg
Rtick tick 0 1meg

.option method=gear reltol=1e-4
