* polarity: one polarity of the PSSO loop: integrator, core (comparator, gate driver, output leg)
* and feedback pole. The integrator is inverting, so INN feeds the P polarity and INP the N one.
* No devices of its own; included by the benches (a level above the leaf blocks).
*
* VIN --Rin--X--[integrator]--VINT--[core]--OUT;  OUT --RfbA--F--RfbB--X;  F --Rk/2--K
.subckt polarity VIN VCM OUT K CMP HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBI IBC VDD VSS
XI VIN X VINT VCM IBI VDD VSS integrator
XC VINT VCM CMP OUT IBC VDD VSS core
XF OUT X K HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 VDD VSS fb_pole
.ends polarity
