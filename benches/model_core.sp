model_core: loop delay of the drawn core against the VINT slope, and its dead time
* xn switches its leg hard into the pad alone, as at idle where both polarities move together; its
* VINT crossing to OUT delay is taken on ramps of 0.5, 0.2 and 0.1 V/us, one rise and one fall
* each. xp drives half the bridge load so the inductor commutates its edges; its dead time is
* taken on the 0.2 V/us segment where the leg gates cross the devices' thresholds (0.1 uA x W/L at
* |Vds| = 0.1 V, from replica devices at the corner).
.include @header@
.include @netlist@
.param s1=0.5 s2=0.2 s3=0.1 amp=0.2 hold=1u
.param t1=12u
.param t2={t1 + 4*amp/s1*1u + 2*hold}
.param t3={t2 + 4*amp/s2*1u + 2*hold}
.param tend={t3 + 4*amp/s3*1u + 2*hold}
.csparam s1={s1}
.csparam s2={s2}
.csparam s3={s3}
.csparam amp={amp}
.csparam hold={hold}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam tend={tend}
.csparam vdd={vdd}
VDDP vddp 0 pwl(0 0 10u {vdd})
VDDN vddn 0 pwl(0 0 10u {vdd})
VSS vss 0 0
ECM vcm 0 vddp 0 0.5
IIBP ibp 0 pwl(0 0 10u 5u)
IIBN ibn 0 pwl(0 0 10u 5u)

* three triangle segments, each a rise and a fall with a hold at either end
VTRI vint vcm pwl(0 {-amp} {t1} {-amp}
+ {t1 + 2*amp/s1*1u} {amp} {t1 + 2*amp/s1*1u + hold} {amp} {t1 + 4*amp/s1*1u + hold} {-amp} {t2} {-amp}
+ {t2 + 2*amp/s2*1u} {amp} {t2 + 2*amp/s2*1u + hold} {amp} {t2 + 4*amp/s2*1u + hold} {-amp} {t3} {-amp}
+ {t3 + 2*amp/s3*1u} {amp} {t3 + 2*amp/s3*1u + hold} {amp} {t3 + 4*amp/s3*1u + hold} {-amp} {tend} {-amp})

XP vint vcm cmpp outp ibp vddp vss core
XN vint vcm cmpn outn ibn vddn vss core
CLP cmpp 0 20f
CLN cmpn 0 20f
CPN outn 0 5p
RW outp lw 16.5
LW lw vcm 50u

* threshold replicas, swept at DC only
VGRN grn 0 0
VDRN drn 0 0.1
XRN drn grn 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
VGRP grp 0 0
VDRP drp 0 -0.1
XRP drp grp 0 0 sg13_hv_pmos w=10u l=0.4u ng=1

.control
dc VGRN 0 2 0.002
let idn = -i(vdrn)
let vthn = 0
meas dc vthn when idn=2.22e-6
setplot const
set vthn_s = "$&dc1.vthn"
dc VGRP 0 -2 -0.002
let idp = i(vdrp)
let vthp = 0
meas dc vthp when idp=2.5e-6
set vthp_s = "$&dc2.vthp"

save v(vint) v(vcm) v(outn) v(xp.gp) v(xp.gn)
* a 10 ns TMAX lets the holds take long steps; the edges set their own
tran 0.2n $&tend 0 10n
let vthn = $vthn_s
let vthp = abs($vthp_s)
let gpth = vdd - vthp
let half = vdd/2
let vdiff = v(vint) - v(vcm)

* delay on each segment
let starts = vector(3)
let starts[0] = t1
let starts[1] = t2
let starts[2] = t3
let slopes = vector(3)
let slopes[0] = s1
let slopes[1] = s2
let slopes[2] = s3
let k = 0
while k < 3
  let w = starts[k]
  let tx = 0
  let to = 1
  meas tran tx when vdiff=0 rise=1 td=$&w
  meas tran to when v(outn)=$&half rise=1 td=$&w
  let rise_ns = (to - tx)*1e9
  let w = starts[k] + 2*amp/slopes[k]*1e-6 + hold/2
  let tx = 0
  let to = 1
  meas tran tx when vdiff=0 fall=1 td=$&w
  meas tran to when v(outn)=$&half fall=1 td=$&w
  let fall_ns = (to - tx)*1e9
  let n = k + 1
  let sl = slopes[k]
  echo "slope_$&n = $&sl"
  echo "td_rise_$&n = $&rise_ns"
  echo "td_fall_$&n = $&fall_ns"
  let k = k + 1
end

* dead time on the 0.2 V/us segment: GN falls then GP falls, GP rises then GN rises
let w = t2
let tgn = 0
let tgp = 1
meas tran tgn when v(xp.gn)=$&vthn fall=1 td=$&w
meas tran tgp when v(xp.gp)=$&gpth fall=1 td=$&w
let tdead_rise_ns = (tgp - tgn)*1e9
let w = t2 + 2*amp/s2*1e-6 + hold/2
let tgn = 1
let tgp = 0
meas tran tgp when v(xp.gp)=$&gpth rise=1 td=$&w
meas tran tgn when v(xp.gn)=$&vthn rise=1 td=$&w
let tdead_fall_ns = (tgn - tgp)*1e9
echo "tdead_rise_ns = $&tdead_rise_ns"
echo "tdead_fall_ns = $&tdead_fall_ns"
rusage trantime
.endc
.end
