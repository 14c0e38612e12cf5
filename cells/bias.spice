.subckt bias IBIAS IB_INTP IB_INTN IB_CMPP IB_CMPN VDD VSS
* one unit is w = 5u l = 8u: long l keeps the outputs' conductance low with no cascode, 40 um2
* keeps each output's mismatch near 1 %, and vdsat about 0.2 V leaves a 0.5 V floor at the pins
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=8u m=2  ; diode, two units for the 10 uA reference
XCD IBIAS VSS cap_cmim w=36u l=36u  ; about 2 pF decoupling the shared gate, which the diode alone holds
XM1 IB_INTP IBIAS VSS VSS sg13_hv_nmos w=5u l=8u    ; 5 uA, p integrator
XM2 IB_INTN IBIAS VSS VSS sg13_hv_nmos w=5u l=8u    ; 5 uA, n integrator
XM3 IB_CMPP IBIAS VSS VSS sg13_hv_nmos w=5u l=8u    ; 5 uA, p comparator
XM4 IB_CMPN IBIAS VSS VSS sg13_hv_nmos w=5u l=8u    ; 5 uA, n comparator
* wire loads: the block is about 40 um across, so its own nets are short; the outputs' runs to
* the polarities are estimated in the driver subcircuit
.ends bias
