.subckt comparator VINT VCM CMP IB VDD VSS
* three low-swing gain stages find the crossing within a few ns, then a current-starved stage sets
* most of the delay from the bias current, so the delay follows neither the ramp slope nor the
* passive corner

* bias
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1          ; diode for the 5 uA sunk out of IB
XT1 S1 IB VDD VDD sg13_hv_pmos w=16u l=2u ng=4         ; 20 uA tails, 4 x IB
XT2 S2 IB VDD VDD sg13_hv_pmos w=16u l=2u ng=4
XT3 S3 IB VDD VDD sg13_hv_pmos w=16u l=2u ng=4
XBP VBN IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1         ; 5 uA into the nmos reference
XBN VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* first gain stage
* Each load is a diode with a cross-coupled device of 2/3 its width: the positive feedback stays
* below unity, so the gain is about 4 with no hysteresis. Keep the ratio under 1 when resizing.
XP1H H1 VCM S1 S1 sg13_hv_pmos w=10u l=0.5u ng=2       ; w/l 20 at 10 uA: weak inversion; bodies on the common source
XP1L L1 VINT S1 S1 sg13_hv_pmos w=10u l=0.5u ng=2      ; matched to XP1H
XD1H H1 H1 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1     ; small loads: node time constant about 1 ns
XD1L L1 L1 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1
XX1H H1 L1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XX1L L1 H1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* second gain stage
XP2H H2 L1 S2 S2 sg13_hv_pmos w=10u l=0.5u ng=2        ; gates near 0.8 V leave the tail 1 V at 2.7 V
XP2L L2 H1 S2 S2 sg13_hv_pmos w=10u l=0.5u ng=2
XD2H H2 H2 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1
XD2L L2 L2 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1
XX2H H2 L2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XX2L L2 H2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* third gain stage
XP3H H3 L2 S3 S3 sg13_hv_pmos w=10u l=0.5u ng=2
XP3L L3 H2 S3 S3 sg13_hv_pmos w=10u l=0.5u ng=2
XD3H H3 H3 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1
XD3L L3 L3 VSS VSS sg13_hv_nmos w=1.5u l=0.5u ng=1
XX3H H3 L3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XX3L L3 H3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* rail-to-rail conversion
XOH P0 H3 VSS VSS sg13_hv_nmos w=0.75u l=0.5u ng=1     ; half the diode: up to 10 uA into O1
XOL O1 L3 VSS VSS sg13_hv_nmos w=0.75u l=0.5u ng=1
XPD P0 P0 VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XPO O1 P0 VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XI1N O2 O1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XI1P O2 O1 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1       ; wp = 3 wn: trip near vdd/2

* current-starved delay
* O3 slews at 5 uA into about 40 fF to the next trip, about 12 ns at 3.3 V. The delay grows with
* VDD, which offsets the gate driver's slowing at 2.7 V.
XSP SP IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1          ; 5 uA charging O3
XSWP O3 O2 SP VDD sg13_hv_pmos w=1u l=0.4u ng=1        ; small switches: little charge sharing at turn-on
XSWN O3 O2 SN VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSN SN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1         ; 5 uA discharging O3
XCN VSS O3 VSS VSS sg13_hv_nmos w=2u l=2u ng=1         ; gate capacitors, one to each rail:
XCP VDD O3 VDD VDD sg13_hv_pmos w=2u l=2u ng=1         ; one of them is inverted on either edge

* output buffer
XI3N O4 O3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XI3P O4 O3 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XI4N CMP O4 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1     ; gate driver input about 40 fF plus the level shifter
XI4P CMP O4 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
.ends comparator
