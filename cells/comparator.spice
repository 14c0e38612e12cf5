* comparator: continuous-time comparator of one polarity, no hysteresis.
* CMP is high while VINT > VCM, rail to rail. A PMOS-input symmetric OTA with a cascoded push-pull
* output node O1, then two inverters. O1 rests at a rail between crossings. After a crossing the
* output current 2 gm1 (VINT - VCM) grows linearly with the ramp S and integrates on C1, so
* O1 reaches the inverter trip (about VDD/2 away) after td = sqrt(2 C1 Vtrip / (2 gm1 S)).
* The cascodes make O1's time constant (microseconds) far longer than td, so td is set by gm1
* (the bias current through the weakly inverted pair) and C1 (a MIM cap plus device capacitance),
* not by output conductance or inverter speed; the square root halves their spread.
* Budget (architecture.md, comparator row): delay <= 28 ns at tt on the idle ramp (0.5 V/us),
* delay spread within -20% / +25% of tt over corners, rail-to-rail CMP, 80 uA at tt,
* input capacitance under 100 fF. Bench: benches/comparator_delay.sp (and benches/core_delay.sp).
* IB: the bias block sinks 5 uA out of IB; XMB is the diode it flows through.
.subckt comparator VINT VCM CMP IB VDD VSS
* bias: 5 uA diode, tail, cascode gate voltages
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1          ; diode for the 5 uA of IB; L = 2u: mirror accuracy
XMT S IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=4       ; tail 20 uA (4 x IB): sets gm1 and so the delay
XMBC VCN IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1        ; 5 uA into the NMOS cascode bias diode
XBN1 VCN VCN VSS VSS sg13_hv_nmos w=1u l=6u ng=1       ; W/L = 1/6: VCN about 1.4 V, mirror Vds about 0.5 V
XBN2 VCP VCN VSS VSS sg13_hv_nmos w=1u l=6u ng=1       ; 5 uA out of the PMOS cascode bias diode
XBP1 VCP VCP VDD VDD sg13_hv_pmos w=1u l=3u ng=1       ; W/L = 1/3: VCP about VDD - 1.7 V, mirror Vsd about 0.7 V
* input pair, bodies on the common source (own n-well): no body effect at VCM = 1.35 V (2.7 V)
XM1 D1 VCM S S sg13_hv_pmos w=40u l=1u ng=8            ; W/L = 40 at 10 uA: weak inversion, gm ~ Id/(n UT)
XM2 D2 VINT S S sg13_hv_pmos w=40u l=1u ng=8           ; matched to XM1 (separate instance); Cin < 100 fF
* pair loads and output mirrors (gain 2 to O1), all wide-swing cascoded: every mirror device
* sits at the same Vds (set by VCN or VCP), so the mirrors add no systematic offset
XM3 N3 D1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1          ; load of XM1; L = 1u: matched mirror, pole far above 1/td
XM3C D1 VCN N3 VSS sg13_hv_nmos w=2u l=0.5u ng=1       ; cascode: XM3 Vds equal to XM5's
XM4 N4 D2 VSS VSS sg13_hv_nmos w=2u l=1u ng=1          ; load of XM2
XM4C D2 VCN N4 VSS sg13_hv_nmos w=2u l=0.5u ng=1
XM5 N5 D1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=2      ; 2 x XM1 current into the PMOS mirror
XM5C D5 VCN N5 VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=2
XM7 P7 D5 VDD VDD sg13_hv_pmos w=4u l=1u ng=1          ; upper mirror input (gate on the cascode's drain)
XM7C D5 VCP P7 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XM8 P8 D5 VDD VDD sg13_hv_pmos w=4u l=1u ng=1          ; sources 2 x I(XM1) towards O1
XM8C O1 VCP P8 VDD sg13_hv_pmos w=4u l=0.5u ng=1       ; PMOS cascode: output resistance, O1 time constant >> td
XM6 N6 D2 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=2      ; sinks 2 x I(XM2) from O1
XM6C O1 VCN N6 VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=2   ; NMOS cascode
XC1 O1 VSS cap_cmim w=3u l=3u                          ; C1 = 14 fF plus device caps: sets td with gm1; MIM +/-10%
* rail-to-rail buffer; O1 slews fast at its trip point, so the inverters add little delay
XI1N O2 O1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      ; small first inverter
XI1P O2 O1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1       ; Wp = 2 Wn: trip near VDD/2
XI2N CMP O2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1     ; drives the gate driver input (about 80 fF) plus 20 fF
XI2P CMP O2 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2      ; edges well under 1 ns into 100 fF
.ends comparator
