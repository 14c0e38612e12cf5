.subckt integrator VIN X VINT VO VCM HOLD_H IB VDD VSS
* VO is the amplifier output and VINT the integrating capacitor; the level above joins them,
* so that a bench can break the loop between them
* HOLD_H high ties Rin to VCM in place of VIN, so no input reaches the loop while it calibrates
* input mute
XMIH HOLDB HOLD_H VDD VDD sg13_hv_pmos w=1u l=0.4u
XMIL HOLDB HOLD_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMSN VIN HOLDB R VSS sg13_hv_nmos w=16u l=0.45u ng=2 ad={16u*0.19u} as={16u*0.34u} pd={16u+0.76u} ps={2*(16u+0.68u)}
XMSP VIN HOLD_H R VDD sg13_hv_pmos w=48u l=0.4u ng=4 ad={48u*0.19u} as={48u*0.255u} pd={2*(24u+0.76u)} ps={3*(16u+0.68u)} ; 180 to 330 ohm at slow_cold over VCM +/- 0.35 V: flat, for THD
XMMN R HOLD_H VCM VSS sg13_hv_nmos w=6u l=0.45u ad={6u*0.34u} as={6u*0.34u} pd={2*(6u+0.34u)} ps={2*(6u+0.34u)}
XMMP R HOLDB VCM VDD sg13_hv_pmos w=12u l=0.4u ad={12u*0.34u} as={12u*0.34u} pd={2*(12u+0.34u)} ps={2*(12u+0.34u)} ; 0.84 k at slow_cold, under 1 % of Rin

* input network
XRin R X VSS rppd w=1u l=525.4u                 ; 135 kohm: sets the gain of 2 with the feedback network
XCint X VINT cap_cmim w=70.67u l=70.67u         ; 7.5 pF: with the loop's resistors at 1/1.5, the same ramp slope

* bias
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1   ; diode for 5 uA; long for mirror accuracy and ro
XM5 TAIL IB VDD VDD sg13_hv_pmos w=4u l=2u m=24 ; tail 120 uA: thermal noise, GBW

* input pair
XM1 D1 X TAIL TAIL sg13_hv_pmos w=450u l=2u ng=18   ; 900 um2: flicker, input noise budget; bulk on source for headroom
XM2 D2 VCM TAIL TAIL sg13_hv_pmos w=450u l=2u ng=18 ; separate instance: its own mismatch draw

* mirror load
* The mirror pole sits near 4 MHz, under the GBW: above it the loop sees half of gm1, and Cc
* allows for that.
XM3 D1 D1 VSS VSS sg13_hv_nmos w=66u l=20u      ; long: low gm3/gm1 for flicker and offset
XM4 D2 D1 VSS VSS sg13_hv_nmos w=66u l=20u

* second stage
XM6 VO D2 VSS VSS sg13_hv_nmos w=80u l=1u ng=8  ; narrow: less load on D2, headroom for XM4
XM7 VO IB VDD VDD sg13_hv_pmos w=4u l=2u m=24   ; 120 uA: second pole

* Miller compensation
* The pair's fT near 45 MHz puts the -180 deg crossing near 170 MHz, so the gain margin is only
* 8 to 11 dB. A larger Rz lowers it further.
XCc D2 NZ cap_cmim w=22.8u l=22.8u              ; 0.78 pF: GBW >= 35 MHz at slow_hot
XRz NZ VO VSS rppd w=1u l=13u                   ; ~3.4 kohm: LHP zero

* Estimated wire loads, until the integrator is drawn: 0.15 fF a um from the drawn core's
* extraction (VINT 5.36 fF over 34.8 um, VCM 5.75 fF over 38.0 um); the block is about 150 um square.
CWX X VSS 15f            ; 100 um: Rin and Cint to the input pair's gates
CWVO VO VSS 9f           ; 60 um: the second stage to Rz and the output pin
.ends integrator
