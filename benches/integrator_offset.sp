integrator_offset: input offset of the integrator, one mismatch sample
.include ../cells/integrator.spice
.param vdd=3.3
.option method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 10u {vdd})
Ecm vcm 0 vdd 0 0.5
Iib ib 0 pwl(0 0 10u 5u)
X1 vcm x vint vint vcm 0 ib vdd 0 integrator
RfbB x vint 100k
Cload vint 0 100f
.control
save x vint vcm
tran 50n 40u
meas tran vx avg v(x) from=30u to=40u
meas tran vo avg v(vint) from=30u to=40u
meas tran vc avg v(vcm) from=30u to=40u
let vos = (vx - vc) * 1000
let vout = (vo - vc) * 1000
echo "vos_mv = $&vos"
echo "vout_mv = $&vout"
.endc
.end
