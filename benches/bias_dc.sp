bias_dc: output currents of the bias block after a supply ramp
.include ../cells/bias.spice
.param vdd=3.3
.option method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref vdd ibias pwl(0 0 10u 10u)
Vintp vdd pintp pwl(0 1 30u 1 31u 0.3 50u {vdd-0.5})
Vintn vdd pintn 1
Vcmpp vdd pcmpp 1
Vcmpn vdd pcmpn 1
X1 ibias pintp pintn pcmpp pcmpn vdd 0 bias
.control
save vdd#branch vintp#branch vintn#branch vcmpp#branch vcmpn#branch ibias
tran 100n 50u
let iintp = vintp#branch * 1e6
let iintn = vintn#branch * 1e6
let icmpp = vcmpp#branch * 1e6
let icmpn = vcmpn#branch * 1e6
let idd = -vdd#branch * 1e6
meas tran m_iintp avg iintp from=20u to=30u
echo "ib_intp_ua = $&m_iintp"
meas tran m_iintn avg iintn from=20u to=30u
echo "ib_intn_ua = $&m_iintn"
meas tran m_icmpp avg icmpp from=20u to=30u
echo "ib_cmpp_ua = $&m_icmpp"
meas tran m_icmpn avg icmpn from=20u to=30u
echo "ib_cmpn_ua = $&m_icmpn"
meas tran m_idd avg idd from=20u to=30u
echo "idd_ua = $&m_idd"
meas tran imax max iintp from=31u to=50u
meas tran imin min iintp from=31u to=50u
meas tran imean avg iintp from=31u to=50u
let span = (imax - imin) / imean * 100
echo "ib_span_pct = $&span"
.endc
.end
