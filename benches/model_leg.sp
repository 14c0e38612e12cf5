model_leg: on-resistance, body-diode drop and output capacitance of the output leg
* The drawn core gives no access to the leg's gates, so the schematic leg stands here. Its devices
* are the extracted ones, since extraction adds capacitance only, but its wiring capacitance is missing.
.include @header@
.include @root@/cells/output_leg.spice
Vdd vdd 0 {vdd}

* on, 50 mA
XA 0 0 outa vdd 0 output_leg
IA outa 0 50m
XB vdd vdd outb vdd 0 output_leg
IB vdd outb 50m

* off, body diodes at 5 and 15 mA
XC vdd 0 outc vdd 0 output_leg
IC1 outc 0 5m
XD vdd 0 outd vdd 0 output_leg
ID1 outd 0 15m
XE vdd 0 oute vdd 0 output_leg
IE1 0 oute 5m
XF vdd 0 outf vdd 0 output_leg
IF1 0 outf 15m

* off, output held at VDD/2: junctions and pad
Vg vg 0 dc {vdd/2} ac 1
XG vdd 0 vg vdd 0 output_leg
Cpad vg 0 5p                    ; pad and esd, as in the whole-driver bench

.control
op
let ron_p_ohm = (v(vdd) - v(outa))/50m
let ron_n_ohm = v(outb)/50m
let diode_n_ohm = (v(outc) - v(outd))/10m
let diode_n_v = -v(outc) - diode_n_ohm*5m
let diode_p_ohm = (v(outf) - v(oute))/10m
let diode_p_v = v(oute) - v(vdd) - diode_p_ohm*5m
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "diode_n_v = $&diode_n_v"
echo "diode_n_ohm = $&diode_n_ohm"
echo "diode_p_v = $&diode_p_v"
echo "diode_p_ohm = $&diode_p_ohm"
ac lin 1 1meg 1meg
let cout_f = abs(imag(vg#branch))/(2*pi*1e6)
echo "cout_f = $&cout_f"
.endc
.end
