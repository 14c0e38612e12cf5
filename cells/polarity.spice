.subckt polarity VIN VCM OUT K CMP HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBI IBC VDD VSS
* the integrator inverts, so INN feeds the p polarity
XI VIN X VINT VINT VCM HOLD_H IBI VDD VSS integrator
XC VINT VCM CMP OUT IBC VDD VSS core
XF OUT X K HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 VDD VSS fb_pole
.ends polarity
