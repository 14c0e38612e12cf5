.subckt core VINT VCM CMP OUT IB VDD VSS
XCMP VINT VCM CMP IB VDD VSS comparator
XDRV CMP GP GN VDD VSS gate_driver
XLEG GP GN OUT VDD VSS output_leg
.ends core
