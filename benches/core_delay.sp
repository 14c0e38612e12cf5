core_delay: delays, dead time and shoot-through of one polarity's core
* xp drives half the bridge load, so the inductor commutates each edge; xn is unloaded, the idle
* in-phase bridge where every edge is hard switched. dead time is taken where the leg gates cross a
* constant-current threshold (0.1 uA x W/L at 0.1 V) found on replica devices at the corner.
.include ../cells/comparator.spice
.include ../cells/gate_driver.spice
.include ../cells/output_leg.spice
.include ../cells/core.spice
.param vdd=3.3 slope=0.5
.param thalf={0.8/slope*1u}
.csparam thalf={thalf}
.csparam vdd={vdd}
.option method=gear reltol=1e-4
VDDP vddp 0 pwl(0 0 10u {vdd})
VDDN vddn 0 pwl(0 0 10u {vdd})
VSS vss 0 0
ECM vcm 0 vddp 0 0.5
IIBP ibp 0 pwl(0 0 10u 5u)
IIBN ibn 0 pwl(0 0 10u 5u)
VTRI vint vcm pulse(-0.4 0.4 0 {thalf} {thalf} 1p {2*thalf+1p})
XP vint vcm cmpp outp ibp vddp vss core
XN vint vcm cmpn outn ibn vddn vss core
RW outp lw 16.5
LW lw vcm 50u
* threshold replicas (DC sweep only; their supplies are 0 in the transient)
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
save v(vint) v(vcm) v(cmpp) v(outp) v(xp.gp) v(xp.gn) v(cmpn) v(outn) v(xn.gp) v(xn.gn) i(vddn)
save @n.xp.xleg.xmn.nsg13_hv_nmos[ids] @n.xp.xleg.xmp.nsg13_hv_pmos[ids]
save @n.xn.xleg.xmn.nsg13_hv_nmos[ids] @n.xn.xleg.xmp.nsg13_hv_pmos[ids]
let tstop = 12.5u + 5*thalf
tran 0.2n $&tstop 0 1n
let vthn = $vthn_s
let vthp = abs($vthp_s)
let half = vdd/2
let gpth = vdd - vthp
let vdiff = v(vint) - v(vcm)
let kk = ceil((12.5u - thalf/2)/(2*thalf))
let scmp = 0
let sdrv = 0
let shard = 0
let sdr = 0
let sdf = 0
let score = 0
let k = 0
while k < 2
  * rising edge (OUT goes high)
  let w = thalf/2 + 2*(k+kk)*thalf - thalf/4
  let tx = 0
  let tc = 1
  let to = 1
  let toh = 1
  let tgn = 0
  let tgp = 1
  meas tran tx when vdiff=0 rise=1 td=$&w
  meas tran tc when v(cmpp)=$&half rise=1 td=$&w
  meas tran to when v(outp)=$&half rise=1 td=$&w
  meas tran tgn when v(xp.gn)=$&vthn fall=1 td=$&w
  meas tran tgp when v(xp.gp)=$&gpth fall=1 td=$&w
  let tcn = 0
  meas tran tcn when v(cmpn)=$&half rise=1 td=$&w
  meas tran toh when v(outn)=$&half rise=1 td=$&w
  let scmp = scmp + tc - tx
  let sdrv = sdrv + to - tc
  let shard = shard + toh - tcn
  let score = score + to - tx
  let sdr = sdr + tgp - tgn
  * falling edge (OUT goes low)
  let w = w + thalf
  let tx = 0
  let tc = 1
  let to = 1
  let toh = 1
  let tgn = 1
  let tgp = 0
  meas tran tx when vdiff=0 fall=1 td=$&w
  meas tran tc when v(cmpp)=$&half fall=1 td=$&w
  meas tran to when v(outp)=$&half fall=1 td=$&w
  meas tran tgp when v(xp.gp)=$&gpth rise=1 td=$&w
  meas tran tgn when v(xp.gn)=$&vthn rise=1 td=$&w
  let tcn = 0
  meas tran tcn when v(cmpn)=$&half fall=1 td=$&w
  meas tran toh when v(outn)=$&half fall=1 td=$&w
  let scmp = scmp + tc - tx
  let sdrv = sdrv + to - tc
  let shard = shard + toh - tcn
  let score = score + to - tx
  let sdf = sdf + tgn - tgp
  let k = k + 1
end
let tcmp_ns = scmp/4*1e9
let tdrv_ns = sdrv/4*1e9
let tdrv_hard_ns = shard/4*1e9
let td_core_ns = score/4*1e9
let tdead_rise_ns = sdr/2*1e9
let tdead_fall_ns = sdf/2*1e9
let ta = 12.5u
let tb = 12.5u + 4*thalf
let ia = 0
meas tran ia avg i(vddn) from=$&ta to=$&tb
let idd_ua = -ia*1e6
let ap = -@n.xp.xleg.xmp.nsg13_hv_pmos[ids]
let an = @n.xp.xleg.xmn.nsg13_hv_nmos[ids]
let stp = (ap + an - abs(ap - an))/2
let bp = -@n.xn.xleg.xmp.nsg13_hv_pmos[ids]
let bn = @n.xn.xleg.xmn.nsg13_hv_nmos[ids]
let stn = (bp + bn - abs(bp - bn))/2
let stp_a = 0
let stn_a = 0
meas tran stp_a max stp from=$&ta to=$&tb
meas tran stn_a max stn from=$&ta to=$&tb
let ishoot_ma = stp_a*1e3
let ishoot_hard_ma = stn_a*1e3
print vthn vthp tcmp_ns tdrv_ns tdrv_hard_ns td_core_ns tdead_rise_ns tdead_fall_ns ishoot_ma ishoot_hard_ma idd_ua
.endc
.end
