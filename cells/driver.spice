.subckt driver VDD VSS VDDD INP INN OUTP OUTN VCM IBIAS CODE3 CODE2 CODE1 CODE0 HOLD SENSE
* the integrator inverts, so INN drives the p polarity: OUTP - OUTN = 2 (INP - INN)
XB IBIAS IBIP IBIN IBCP IBCN VDD VSS bias
XP INN VCM OUTP K CMPP HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBIP IBCP VDD VSS polarity
XN INP VCM OUTN K CMPN HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBIN IBCN VDD VSS polarity
XL CODE3 CODE2 CODE1 CODE0 HOLD CMPP CODE_H3 CODE_H2 CODE_H1 CODE_H0 HOLD_H SENSE VDD VDDD VSS level_shift

* Estimated wire loads, until this level is drawn: 0.15 fF a um, from the drawn core's extraction
* (VINT 5.36 fF over its 34.8 um Metal2 track with drops, VCM 5.75 fF over 38.0 um), over the
* lengths of the floorplan in the datasheet (Layout).
* The polarities stand side by side, mirrored, with bias and the level shifter between them.
CWK K VSS 75f            ; 500 um: Rk/2 of one bank to that of the other, across the gap
CWVCM VCM VSS 180f       ; 1200 um: the pin to both integrators' pairs and mutes and both comparators
CWINP INP VSS 60f        ; 400 um: a pin to its polarity's input mute
CWINN INN VSS 60f
CWIBIP IBIP VSS 75f      ; 500 um: each mirror output to its block in a polarity
CWIBIN IBIN VSS 75f
CWIBCP IBCP VSS 75f
CWIBCN IBCN VSS 75f
CWC3 CODE_H3 VSS 150f    ; 1000 um: the level shifter to both banks' switches
CWC2 CODE_H2 VSS 150f
CWC1 CODE_H1 VSS 150f
CWC0 CODE_H0 VSS 150f
CWH HOLD_H VSS 180f      ; 1200 um: to both banks' Rh switches and both integrators' mutes
CWCP CMPP VSS 45f        ; 300 um: the p comparator's output to the down-shifter
CWCN CMPN VSS 45f        ; and the n one's to its dummy, so that neither polarity runs slower

* dummy load on CMPN, the down-shifter's input pair that XL hangs on CMPP, so that neither
* polarity runs slower
XDP DUMB CMPN VDDD VDDD sg13_hv_pmos w=2u l=0.4u
XDN DUMB CMPN VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends driver
