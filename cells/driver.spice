.subckt driver VDD VSS VDDD INP INN OUTP OUTN VCM IBIAS CODE3 CODE2 CODE1 CODE0 HOLD SENSE
* the integrator inverts, so INN drives the p polarity: OUTP - OUTN = 2 (INP - INN)
XB IBIAS IBIP IBIN IBCP IBCN VDD VSS bias
XP INN VCM OUTP K CMPP HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBIP IBCP VDD VSS polarity
XN INP VCM OUTN K CMPN HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBIN IBCN VDD VSS polarity
XL CODE3 CODE2 CODE1 CODE0 HOLD CMPP CODE_H3 CODE_H2 CODE_H1 CODE_H0 HOLD_H SENSE VDD VDDD VSS level_shift

* dummy load on CMPN, the down-shifter's input pair that XL hangs on CMPP, so that neither
* polarity runs slower
XDP DUMB CMPN VDDD VDDD sg13_hv_pmos w=2u l=0.4u
XDN DUMB CMPN VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends driver
