.subckt output_leg GP GN OUT VDD VSS
* 10 um fingers with shared drains, written one kit instance a finger (m) so that each finger keeps
* its own junction: the kit's diode turns linear above IMAX an instance, and the drain junctions
* are the body diodes that carry the inductor current in dead time
* per finger: half a 0.38 um drain strip, and the source strips with the two 0.34 um ends shared out
XMP OUT GP VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=900
+ ad={10u*0.38u/2} pd={10u+0.38u}
+ as={10u*(2*0.34u+449*0.38u)/900} ps={2*(10u*451+2*0.34u+449*0.38u)/900}  ; 0.85 ohm at slow_hot, 15 % left for wiring
XMN OUT GN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=260
+ ad={10u*0.38u/2} pd={10u+0.38u}
+ as={10u*(2*0.34u+129*0.38u)/260} ps={2*(10u*131+2*0.34u+129*0.38u)/260}  ; 0.80 ohm at slow_hot
* schottky clamps from the output to each rail, three 10 x 10 arrays of the kit's unit a clamp:
* the kit's hv junction carries little of the load current in dead time. Each array is written as
* one row of 100 units, since LVS counts a schematic array's units by Nx alone, and without w and l,
* which the extracted device does not carry: the model's default size is the 1u x 0.3u unit
XDN1 VSS OUT VSS schottky_nbl1 Nx=100 Ny=1
XDN2 VSS OUT VSS schottky_nbl1 Nx=100 Ny=1
XDN3 VSS OUT VSS schottky_nbl1 Nx=100 Ny=1
XDP1 OUT VDD VSS schottky_nbl1 Nx=100 Ny=1
XDP2 OUT VDD VSS schottky_nbl1 Nx=100 Ny=1
XDP3 OUT VDD VSS schottky_nbl1 Nx=100 Ny=1
.ends output_leg
