.subckt polarity VIN VCM OUT K CMP HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBI IBC VDD VSS
* the integrator inverts, so INN feeds the p polarity
XI VIN X VINT VINT VCM HOLD_H IBI VDD VSS integrator
XC VINT VCM CMP OUT IBC VDD VSS core
XF OUT X K HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 VDD VSS fb_pole

* Estimated wire loads, until this level is drawn: 0.15 fF a um, from the drawn core's extraction
* (VINT 5.36 fF over its 34.8 um Metal2 track with drops, VCM 5.75 fF over 38.0 um), over the
* lengths of the floorplan in the datasheet (Layout).
CWX X VSS 23f            ; 150 um: RfbB at the bank's corner to the integrator beside it
CWVINT VINT VSS 38f      ; 250 um: the integrator's output along the bank's edge to the core's pin
CWOUT OUT VSS 45f        ; 300 um: the leg's output to RfbA at the bank
.ends polarity
