* driver: the whole analog backphasedriver: bias, two polarities coupled at K, and the level
* shifter between the VDDD logic (CODE3..0, HOLD in; SENSE out) and the VDD-level bank and HOLD
* switches. The calibration logic (rtl/cal_ctrl.sv) sits outside, in the cal bench, through
* d_cosim. No devices of its own; included by the benches (a level above the leaf blocks).
*
* OUTP - OUTN = +2 (INP - INN) at audio frequencies (architecture, block diagram).
* SENSE is CMP of P, down-shifted; CMP of N drives an equal dummy load (a second level_shift with
* its up-shifter inputs tied low), so both comparators see the same load (R1).
.subckt driver VDD VSS VDDD INP INN OUTP OUTN VCM IBIAS CODE3 CODE2 CODE1 CODE0 HOLD SENSE
XB IBIAS IBIP IBIN IBCP IBCN VDD VSS bias
XP INN VCM OUTP K CMPP HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBIP IBCP VDD VSS polarity
XN INP VCM OUTN K CMPN HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 IBIN IBCN VDD VSS polarity
XL CODE3 CODE2 CODE1 CODE0 HOLD CMPP CODE_H3 CODE_H2 CODE_H1 CODE_H0 HOLD_H SENSE VDD VDDD VSS level_shift
XLD VSS VSS VSS VSS VSS CMPN DUM3 DUM2 DUM1 DUM0 DUMH DUMS VDD VDDD VSS level_shift
.ends driver
