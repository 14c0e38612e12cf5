leg_ron: on-resistance of the output leg at 50 mA, gates fully driven
.include ../cells/output_leg.spice
.param vdd=3.3
.option method=gear reltol=1e-4
VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
XA 0 0 outa vdd vss output_leg
IA outa 0 pwl(0 0 10u 0 15u 50m)
XB vdd vdd outb vdd vss output_leg
IB vdd outb pwl(0 0 10u 0 15u 50m)
.control
save v(vdd) v(outa) v(outb)
tran 10n 20u
let ron_p = (v(vdd) - v(outa)) / 50m
let ron_n = v(outb) / 50m
meas tran ron_p_ohm find ron_p at=19.9u
meas tran ron_n_ohm find ron_n at=19.9u
.endc
.end
