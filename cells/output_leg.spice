.subckt output_leg GP GN OUT VDD VSS
* 10 um fingers with shared drains: ng/2 drain strips of 0.38 um, 0.34 um source end strips; the
* drain junctions are the body diodes that carry the inductor current in dead time
XMP OUT GP VDD VDD sg13_hv_pmos w=9000u l=0.4u ng=900
+ ad={450*10u*0.38u} pd={900*(10u+0.38u)}
+ as={10u*(2*0.34u+449*0.38u)} ps={2*(10u*451+2*0.34u+449*0.38u)}  ; 0.85 ohm at slow_hot, 15 % left for wiring
XMN OUT GN VSS VSS sg13_hv_nmos w=2600u l=0.45u ng=260
+ ad={130*10u*0.38u} pd={260*(10u+0.38u)}
+ as={10u*(2*0.34u+129*0.38u)} ps={2*(10u*131+2*0.34u+129*0.38u)}  ; 0.80 ohm at slow_hot
.ends output_leg
