* core: one polarity's comparator, gate driver and output leg (the drawn block). No devices of its own.
* Budget (architecture.md, core row; td parts): comparator <= 28 ns, driver plus leg <= 10 ns at tt.
* Bench: benches/core_delay.sp. Needs comparator.spice, gate_driver.spice, output_leg.spice.
.subckt core VINT VCM CMP OUT IB VDD VSS
XCMP VINT VCM CMP IB VDD VSS comparator
XDRV CMP GP GN VDD VSS gate_driver
XLEG GP GN OUT VDD VSS output_leg
.ends core
