.subckt driver VDD VSS VDDD INP INN OUTP OUTN VCM IBIAS CODE3 CODE2 CODE1 CODE0 HOLD SENSE
* the integrator inverts, so INN drives the p polarity: OUTP - OUTN = 2 (INP - INN)
XB IBIAS IBIP IBIN IBCP IBCN VDD VSS bias
XP INN VCM OUTP K CMPP HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBIP IBCP VDD VSS polarity
XN INP VCM OUTN K CMPN HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBIN IBCN VDD VSS polarity
XL CODE3 CODE2 CODE1 CODE0 HOLD CMPP CODE_H3 CODE_H2 CODE_H1 CODE_H0 HOLD_H SENSE VDD VDDD VSS level_shift

* dummy shifter on CMPN: both comparators see the same load, so neither polarity runs slower
XLD VSS VSS VSS VSS VSS CMPN DUM3 DUM2 DUM1 DUM0 DUMH DUMS VDD VDDD VSS level_shift
.ends driver
