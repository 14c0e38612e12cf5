* bias: reference mirror of the driver. 10 uA drawn from VDD by the bench (IP pin IBIAS) flows into
* the diode MD; four NMOS outputs each sink 5 uA out of one block's IB pin (the integrators and
* comparators of the P and N polarities; each block mirrors it from its own PMOS diode).
* Budget (architecture.md, block table): 10 uA sunk at IBIAS; <= 40 uA total at tt (10 + 4 x 5);
* each output within a few % over 0.5 V to VDD - 0.3 V at its pin. Bench: bias_dc.sp.
* All devices are one unit w = 5u l = 8u: the long L keeps the output conductance low without a
* cascode branch (no current left for one in the 40 uA budget); 40 um2 per unit keeps the
* mismatch of each output near 1 %; Vdsat ~0.2 V leaves the 0.5 V floor.
.subckt bias IBIAS IB_INTP IB_INTN IB_CMPP IB_CMPN VDD VSS
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=8u m=2  ; diode, two units for 10 uA
XM1 IB_INTP IBIAS VSS VSS sg13_hv_nmos w=5u l=8u    ; one unit: 5 uA to the P integrator
XM2 IB_INTN IBIAS VSS VSS sg13_hv_nmos w=5u l=8u    ; one unit: 5 uA to the N integrator
XM3 IB_CMPP IBIAS VSS VSS sg13_hv_nmos w=5u l=8u    ; one unit: 5 uA to the P comparator
XM4 IB_CMPN IBIAS VSS VSS sg13_hv_nmos w=5u l=8u    ; one unit: 5 uA to the N comparator
.ends bias
