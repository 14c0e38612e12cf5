integrator_ac: gain, bandwidth and phase margin of the integrator as connected
.include ../cells/integrator.spice
.param vdd=3.3
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* closed loop: the integrator as in the driver; Lfb gives the DC operating point only
Vin vin vcm dc 0 ac 0
X1 vin x vint vo vcm 0 ib1 vdd1 0 integrator
Vlp vo vint 0                   ; loop break for the double injection
Vdd1 vdd vdd1 0
Iib1 ib1 0 5u
RfbB x vcm 100k
Cload vint 0 100f
Lfb vint x 1e12
Iinj 0 vint dc 0 ac 0

* open loop at DC: X driven through 1 F, DC bias through 1e12 H
X2 vcm x2 vint2 vint2 vcm 0 ib2 vdd 0 integrator
Iib2 ib2 0 5u
RfbB2 x2 vcm 100k
Cload2 vint2 0 100f
Lfb2 vint2 x2 1e12
Cdrv x2 drv 1
Vdrv drv 0 dc 0 ac 1

.control
save vin vint vint2 x2 vdd1#branch vlp#branch
op
let idd = vdd1#branch * 1e6
echo "idd_ua = $&idd"
* closed loop VINT/VIN and open loop
alter vin acmag=1
alter vdrv acmag=1
ac dec 20 1 1g
let a0 = db(-v(vint2)/v(x2))
meas ac a0_db find a0 at=10
* an ideal inverting integrator has +90 deg at every frequency: the excess is the phase less 90
let ph = 180/pi*cph(v(vint)/v(vin)) - 90
meas ac excess_deg find ph at=300k
let exns = -excess_deg/360/300e3*1e9
echo "excess_ns = $&exns"
* Tian/Middlebrook double injection at the op-amp output: voltage run, then current run
alter vin acmag=0
alter vdrv acmag=0
alter vlp acmag=1
ac dec 50 100k 1g
let tv = -(v(vint)+1)/v(vint)
alter vlp acmag=0
alter iinj acmag=1
ac dec 50 100k 1g
let ti = -i(vlp)/(1+i(vlp))
let tl = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac gbw_hz when tdb=0
let gbwm = gbw_hz/1e6
echo "gbw_mhz = $&gbwm"
meas ac phase_u_deg find tph when tdb=0
let pm = 180 + phase_u_deg
echo "pm_deg = $&pm"
.endc
.end
