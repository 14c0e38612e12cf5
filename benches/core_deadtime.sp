core_deadtime: dead time of one polarity's core on both edges, load commutated
* Budget: dead time 2 to 8 ns on both edges at every corner. One core drives 0.5 + 16 ohm + 50 uH
* to VDD/2 (half the bridge load); VINT is a triangle of +/-0.4 V about VCM at {slope} V/us from
* t = 0. Dead time is taken from the leg gates crossing the devices' thresholds (0.1 uA x W/L at
* |Vds| = 0.1 V, found on replica devices by a DC sweep at the corner), one rising and one falling
* edge after 12.5 us. tdead_ns is printed once for each edge, so both are judged.
.include ../cells/comparator.spice
.include ../cells/gate_driver.spice
.include ../cells/output_leg.spice
.include ../cells/core.spice
.param vdd=3.3 slope=0.5
.param thalf={0.8/slope*1u}
.csparam thalf={thalf}
.csparam vdd={vdd}
.option method=gear reltol=1e-4
VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
ECM vcm 0 vdd 0 0.5
IIB ib 0 pwl(0 0 10u 5u)
VTRI vint vcm pulse(-0.4 0.4 0 {thalf} {thalf} 1p {2*thalf+1p})
XP vint vcm cmp out ib vdd vss core
RW out lw 16.5
LW lw vcm 50u

* threshold replicas, swept at DC only
VGRN grn 0 0
VDRN drn 0 0.1
XRN drn grn 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
VGRP grp 0 0
VDRP drp 0 -0.1
XRP drp grp 0 0 sg13_hv_pmos w=10u l=0.4u ng=1

.control
set num_threads=1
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

save v(out) v(xp.gp) v(xp.gn)
let kk = ceil((12.5u - thalf/2)/(2*thalf))
let tstop = thalf/2 + 2*kk*thalf + 1.5*thalf
* a 10 ns TMAX lets the quiet stretches take long steps; against 1 ns it moved the figures by 0.01 ns
tran 0.2n $&tstop 0 10n
let kk = ceil((12.5u - thalf/2)/(2*thalf))
let vthn = $vthn_s
let vthp = abs($vthp_s)
let gpth = vdd - vthp

* rising edge: GN falls, then GP falls
let w = thalf/2 + 2*kk*thalf - thalf/4
let tgn = 0
let tgp = 1
meas tran tgn when v(xp.gn)=$&vthn fall=1 td=$&w
meas tran tgp when v(xp.gp)=$&gpth fall=1 td=$&w
let tdead_rise_ns = (tgp - tgn)*1e9

* falling edge: GP rises, then GN rises
let w = w + thalf
let tgn = 1
let tgp = 0
meas tran tgp when v(xp.gp)=$&gpth rise=1 td=$&w
meas tran tgn when v(xp.gn)=$&vthn rise=1 td=$&w
let tdead_fall_ns = (tgn - tgp)*1e9

echo "tdead_ns = $&tdead_rise_ns"
echo "tdead_ns = $&tdead_fall_ns"
print vthn vthp tdead_rise_ns tdead_fall_ns
.endc
.end
