* output_leg: the half bridge of one polarity. PMOS from VDD, NMOS to VSS, drains on OUT.
* GP low turns the PMOS on, GN high the NMOS. Fingers of 10 um; junctions given as drawn with
* shared drains (even ng: ng/2 drain strips of 0.38 um, sources with 0.34 um end strips). The drain
* junctions are the body diodes that carry the inductor current in dead time.
* Budget (architecture.md, output_leg row): Ron <= 1.0 ohm each at slow_hot (ss, 2.7 V, 85 C),
* gate fully driven; peak current about 60 mA. Bench: benches/leg_ron.sp.
* Sizing at slow_hot, Vds = 50 mV: NMOS 20.8 ohm for 100 um, PMOS 76.5 ohm for 100 um.
.subckt output_leg GP GN OUT VDD VSS
XMP OUT GP VDD VDD sg13_hv_pmos w=9000u l=0.4u ng=900
+ ad={450*10u*0.38u} pd={900*(10u+0.38u)}
+ as={10u*(2*0.34u+449*0.38u)} ps={2*(10u*451+2*0.34u+449*0.38u)}  ; 9000u: 0.85 ohm at slow_hot, 15% margin for wiring; L min 0.4u
XMN OUT GN VSS VSS sg13_hv_nmos w=2600u l=0.45u ng=260
+ ad={130*10u*0.38u} pd={260*(10u+0.38u)}
+ as={10u*(2*0.34u+129*0.38u)} ps={2*(10u*131+2*0.34u+129*0.38u)}  ; 2600u: 0.80 ohm at slow_hot; L min 0.45u
.ends output_leg
