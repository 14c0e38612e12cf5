level_shift: up-shift settling, down-shift delay and idle supply currents
.param vdd=3.3 vddd=1.2
.csparam vdd={vdd}
.csparam vddd={vddd}
.include ../cells/level_shift.spice

Vvdd vdd 0 PWL(0 0 10u {vdd})
Vvddd vddd 0 PWL(0 0 10u {vddd})

* inputs at VDDD levels, following the VDDD ramp: code 15 and HOLD high
* as in the logic's reset, both low at 20 us and high again at 25 us
Vcode cpat 0 PWL(0 1 20u 1 20.002u 0 25u 0 25.002u 1)
Bcode code 0 V = v(vddd) * v(cpat)
Bhold hold 0 V = v(vddd) * v(cpat)
Vsense sense_h 0 PULSE(0 {vdd} 30u 2n 2n {1/600k-2n} {1/300k} 2)

XLS code code code code hold sense_h ch3 ch2 ch1 ch0 hold_h sense vdd vddd 0 level_shift
* loads: bank and Rh switch gates on the VDD-level outputs, cal_ctrl's input on SENSE
Cl3 ch3 0 0.2p
Cl2 ch2 0 0.2p
Cl1 ch1 0 0.2p
Cl0 ch0 0 0.2p
Clh hold_h 0 0.2p
Cls sense 0 10f

.option method=gear reltol=1e-4

.control
save v(code) v(hold) v(ch0) v(hold_h) v(sense_h) v(sense) i(vvdd) i(vvddd) i(vsense)
tran 0.5n 50u 0 20n
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let dmid = vddd / 2
let hmid = vdd / 2
* sentinels: a measure that fails leaves 1e-3 s, which shows as a failing figure
let t1 = 1e-3
let t2 = 1e-3
let t3 = 1e-3
let t4 = 1e-3
meas tran t1 trig v(code) val=dmid fall=1 targ v(ch0) val=lo fall=1
meas tran t2 trig v(code) val=dmid rise=1 td=21u targ v(ch0) val=hi rise=1 td=21u
meas tran t3 trig v(hold) val=dmid fall=1 td=11u targ v(hold_h) val=lo fall=1 td=11u
meas tran t4 trig v(hold) val=dmid rise=1 td=21u targ v(hold_h) val=hi rise=1 td=21u
let tup_ns = max(max(t1, t2), max(t3, t4)) * 1e9
let d1 = 1e-3
let d2 = 1e-3
meas tran d1 trig v(sense_h) val=hmid rise=1 targ v(sense) val=dmid rise=1
meas tran d2 trig v(sense_h) val=hmid fall=1 targ v(sense) val=dmid fall=1
let tdown_ns = max(d1, d2) * 1e9
* SENSE_H input: charge drawn over the first rising edge, as a large-signal capacitance
meas tran qin integ i(vsense) from=29.9u to=30.5u
let cin_ff = abs(qin) / vdd * 1e15
meas tran iddm avg i(vvdd) from=40u to=50u
meas tran idddm avg i(vvddd) from=40u to=50u
let idd_ua = abs(iddm) * 1e6
let iddd_ua = abs(idddm) * 1e6
meas tran c4 find v(ch0) at=4u
meas tran h4 find v(hold_h) at=4u
meas tran c9 find v(ch0) at=9u
meas tran h9 find v(hold_h) at=9u
let preset_ok = (c4 gt 0.2 * vdd) * (h4 gt 0.2 * vdd) * (c9 gt 0.45 * vdd) * (h9 gt 0.45 * vdd)
print tup_ns tdown_ns idd_ua iddd_ua cin_ff preset_ok
.endc
.end
