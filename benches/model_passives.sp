model_passives: Rin, Cint, RfbA, RfbB, Rk/2 and Cfb at the corner, bank at the typical code
.include @header@
.include @netlist@
.include @root@/benches/typical_code.inc
.csparam code={code}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* integrator with every port held: Rin from VIN, Cint from VINT, both into X
Vvin vin vcm dc 0 ac 0
Vxi xi vcm dc 0 ac 0
Vvint vint vcm dc 0 ac 0
XI vin xi vint vint vcm 0 ib vdd 0 integrator
Iib ib 0 5u

* feedback pole with its three ends held
Vout out vcm dc 0 ac 0
Vx x vcm dc 0 ac 0
Vk k vcm dc 0 ac 0
Vc3 c3 0 {vdd*floor(code/8)}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
XF out x k 0 c3 c2 c1 c0 vdd 0 fb_pole

.control
save vxi#branch vx#branch vk#branch
op
alter vvin acmag=1
alter vout acmag=1
ac dec 1 1 100k
let rin_ohm = 1/abs(real(vxi#branch[0]))
echo "rin_ohm = $&rin_ohm"
let iab = vx#branch
let iak = vk#branch
alter vvin acmag=0
alter vout acmag=0
alter vvint acmag=1
alter vx acmag=1
ac dec 1 1 100k
let cint_f = abs(imag(vxi#branch[5]))/(2*pi*1e5)
let ibk = vk#branch
let yab = abs(real(ac1.iab[0]))
let yak = abs(real(ac1.iak[0]))
let ybk = abs(real(ibk[0]))
let prod = yab*yak + yab*ybk + yak*ybk
let ga = prod/ybk
let gb = prod/yak
let gk = prod/yab
let rfb_a_ohm = 1/ga
let rfb_b_ohm = 1/gb
let rk_half_ohm = 1/gk
* points at 1 Hz (index 0) and 100 kHz (index 5); I(X) from OUT falls as 1/(1 + j w Cfb/sum g)
let ratio = ac1.iab[0]/ac1.iab[5]
let cfb_f = imag(ratio)*(ga + gb + gk)/(2*pi*1e5)
let cu_f = cfb_f/(16 + code)
echo "cint_f = $&cint_f"
echo "rfb_a_ohm = $&rfb_a_ohm"
echo "rfb_b_ohm = $&rfb_b_ohm"
echo "rk_half_ohm = $&rk_half_ohm"
echo "cfb_f = $&cfb_f"
echo "cu_f = $&cu_f"
.endc
.end
