comparator_delay: comparator delay on the idle VINT ramp, supply current, input capacitance
* VINT is a triangle of +/-0.4 V about VCM after the supply ramp. The idle ramp at the comparator is
* 0.14 to 0.24 V/us over the corners, so slope = 0.2 by default; slope = 0.1 and 0.4 show its spread.
* CMP drives the gate driver on its own supply, loaded as in the leg, plus 20 fF for the level shifter.
* A measure that fails leaves its delay at 1e9 ns.
.include ../cells/comparator.spice
.include ../cells/gate_driver.spice
.param vdd=3.3 slope=0.2
.param thalf={0.8/slope*1u}
.param t0=12u
.csparam thalf={thalf}
.csparam t0={t0}
.csparam tstop={t0+4*thalf+0.1u}
.csparam vdd={vdd}
.csparam slope={slope}
.option method=gear reltol=1e-4
VDD vdd 0 pwl(0 0 10u {vdd})
VDDG vddg 0 pwl(0 0 10u {vdd})
VSS vss 0 0
ECM vcm 0 vdd 0 0.5
IIB ib 0 pwl(0 0 10u 5u)
VTRI vint vcm pulse(-0.4 0.4 {t0} {thalf} {thalf} 1p {2*thalf+1p})
XC vint vcm cmp ib vdd vss comparator
XD cmp gp gn vddg vss gate_driver
CLS cmp 0 20f
CGP gp 0 16p
CGN gn 0 5.5p
.control
save v(vint) v(vcm) v(cmp) i(vdd) i(vtri)
* a 2 ns step cap: longer steps across an input crossing ran into a NaN in 3 to 11 of 30
* samples at fast_cold, which ngspice reports as 'timestep too small' at ib
tran 10n $&tstop 0 2n
let half = vdd/2
let vdiff = v(vint) - v(vcm)
let sumr = 0
let sumf = 0
let k = 0
while k < 2
  let w = t0 + thalf/4 + 2*k*thalf
  let tx = 0
  let tc = 1
  meas tran tx when vdiff=0 rise=1 td=$&w
  meas tran tc when v(cmp)=$&half rise=1 td=$&w
  let sumr = sumr + (tc - tx)
  let w = t0 + 5*thalf/4 + 2*k*thalf
  let tx = 0
  let tc = 1
  meas tran tx when vdiff=0 fall=1 td=$&w
  meas tran tc when v(cmp)=$&half fall=1 td=$&w
  let sumf = sumf + (tc - tx)
  let k = k + 1
end
let tcmp_rise_ns = sumr/2*1e9
let tcmp_fall_ns = sumf/2*1e9
let tcmp_ns = (tcmp_rise_ns + tcmp_fall_ns)/2
let ta = t0 + thalf/2
let tb = t0 + 4*thalf + thalf/2 - 0.1u
let ia = 0
meas tran ia avg i(vdd) from=$&ta to=$&tb
let idd_ua = -ia*1e6
let ta = t0 + 2*thalf + 0.1*thalf
let tb = t0 + 2*thalf + 0.4*thalf
let ic = 0
meas tran ic avg i(vtri) from=$&ta to=$&tb
let cin_ff = abs(ic)/(slope*1e6)*1e15
print tcmp_rise_ns tcmp_fall_ns tcmp_ns idd_ua cin_ff
.endc
.end
