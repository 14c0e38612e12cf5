.subckt comparator VINT VCM CMP IB VDD VSS
* five low-swing gain stages find the crossing within a few ns, then a current-starved stage sets
* most of the delay from the bias current, so the delay follows neither the ramp slope nor the
* passive corner

* bias
XMB IB IB VDD VDD sg13_hv_pmos w=8u l=4u ng=2          ; diode for the 5 uA sunk out of IB; 32 um2 for the mirrors' match
XT1 S1 IB VDD VDD sg13_hv_pmos w=16u l=4u ng=4         ; 10 uA tails, 2 x IB
XT2 S2 IB VDD VDD sg13_hv_pmos w=16u l=4u ng=4
XT3 S3 IB VDD VDD sg13_hv_pmos w=16u l=4u ng=4
XT4 S4 IB VDD VDD sg13_hv_pmos w=16u l=4u ng=4
XT5 S5 IB VDD VDD sg13_hv_pmos w=16u l=4u ng=4
XBP VBN IB VDD VDD sg13_hv_pmos w=8u l=4u ng=2         ; 5 uA into the nmos reference
XBN VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1        ; 16 um2, as XSN

* gain stages
* Plain diode loads in strong inversion give about 3 a stage with no positive feedback, so the
* gain and the delay do not hinge on a ratio of two load devices near unity.
XP1H H1 VCM S1 S1 sg13_hv_pmos w=5u l=0.5u ng=2        ; bodies on the common source; two fingers, abba
XP1L L1 VINT S1 S1 sg13_hv_pmos w=5u l=0.5u ng=2
XD1H H1 H1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1       ; long diode: its gm, not its mismatch, sets the gain
XD1L L1 L1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XP2H H2 L1 S2 S2 sg13_hv_pmos w=5u l=0.5u ng=2
XP2L L2 H1 S2 S2 sg13_hv_pmos w=5u l=0.5u ng=2
XD2H H2 H2 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XD2L L2 L2 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XP3H H3 L2 S3 S3 sg13_hv_pmos w=5u l=0.5u ng=2
XP3L L3 H2 S3 S3 sg13_hv_pmos w=5u l=0.5u ng=2
XD3H H3 H3 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XD3L L3 L3 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XP4H H4 L3 S4 S4 sg13_hv_pmos w=5u l=0.5u ng=2
XP4L L4 H3 S4 S4 sg13_hv_pmos w=5u l=0.5u ng=2
XD4H H4 H4 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XD4L L4 L4 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XP5H H5 L4 S5 S5 sg13_hv_pmos w=5u l=0.5u ng=2
XP5L L5 H4 S5 S5 sg13_hv_pmos w=5u l=0.5u ng=2
XD5H H5 H5 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XD5L L5 L5 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1

* rail-to-rail conversion
* nmos copies of the last diodes into a pmos mirror: O1 swings rail to rail, while the diode
* nodes never leave strong inversion, so no stage's common source collapses at fast_cold
XOH P0 H5 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1       ; copy of XD5H: up to 10 uA
XOL O1 L5 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XPD P0 P0 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XPO O1 P0 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XI1N O2 O1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XI1P O2 O1 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1       ; wp = 3 wn: trip near vdd/2

* current-starved delay
* O3 slews at 5 uA into about 50 fF to the next trip, about 15 ns at 3.3 V. Each source is
* steered to the far rail between edges instead of being switched off: a source left to
* collapse in triode dumps its channel charge onto O3 at the next edge.
XSP SP IB VDD VDD sg13_hv_pmos w=8u l=4u ng=2          ; 5 uA charging O3; 1 % of current is 0.15 ns
XSWP O3 O2 SP VDD sg13_hv_pmos w=1u l=0.4u ng=1
XSTP VSS O1 SP VDD sg13_hv_pmos w=1u l=0.4u ng=1       ; steers it to VSS while O3 falls
XSN SN VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; 5 uA discharging O3; four times the first cut's area
XSWN O3 O2 SN VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSTN VDD O1 SN VSS sg13_hv_nmos w=1u l=0.45u ng=1      ; steers it from VDD while O3 rises
XCN VSS O3 VSS VSS sg13_hv_nmos w=2.5u l=2.2u ng=1     ; gate capacitors, one to each rail:
XCP VDD O3 VDD VDD sg13_hv_pmos w=2.5u l=2.2u ng=1     ; one is inverted on either edge; 25.8 ns at tt

* output buffer
XI3N O4 O3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XI3P O4 O3 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XI4N CMP O4 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1     ; gate driver input about 40 fF plus the level shifter
XI4P CMP O4 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
.ends comparator
