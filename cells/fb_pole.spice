.subckt fb_pole OUT X K HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 VDD VSS
* tau = Cfb (RfbA || RfbB) in phase, where K carries no current; T^2 ~ 48 tau td sizes C0
* (the first-harmonic phase condition reads 9 % high). Cu = 76.5 um square, 8.79 pF, so C0 = 195 pF,
* 1.5 times the first cut's tau network with the resistors at 1/1.5, for noise, less 2.3 % set
* with F's wiring in place: at 77.4 um tt's count at its code sat on the logic's threshold, and
* 76.5 um puts it 1.5 cycles under it, the middle of a step. The corners need Cfb over a span of
* about 1.8 against the bank's 31/16.
* Differential transresistance RfbA + RfbB + RfbA RfbB / (Rk/2) = 270 k, so the integrator's
* 135 k Rin gives a gain of 2 with Rk in place.

* rppd, w = 1u for matching and noise; l from a tt run (384u gave 98.7 k)
XRA OUT F VSS rppd w=1u l=194.5u                 ; RfbA 50 k: below RfbB, so the noise gain 1 + RfbA/(Rk/2) + 2 is 4.2
XRB F X VSS rppd w=1u l=389.0u                 ; RfbB 100 k: RfbA || RfbB = 33.3 k, 1/1.5 of the first cut for noise
XRK F K VSS rppd w=1u l=162.1u                 ; Rk/2 41.7 k: c = (RfbA || RfbB)/(Rk/2) = 0.8
XRH F H VSS rppd w=1u l=19.23u                 ; Rh/2 5 k: across Rk while calibrating, never a short
XMH H HOLD_H K VSS sg13_hv_nmos w=20u l=0.45u ng=4   ; on-resistance about 0.2 k at 2.7 V

* fixed part, 16 Cu: one instance, since its mismatch moves tau and not the steps
XCF F VSS cap_cmim w=76.5u l=76.5u m=16      ; 0.72 C0 = 141 pF

* bank units, one instance each; bottom plates switched
XC00 F B0 cap_cmim w=76.5u l=76.5u               ; bit 0: 1 Cu
XC10 F B1 cap_cmim w=76.5u l=76.5u               ; bit 1: 2 Cu
XC11 F B1 cap_cmim w=76.5u l=76.5u
XC20 F B2 cap_cmim w=76.5u l=76.5u               ; bit 2: 4 Cu
XC21 F B2 cap_cmim w=76.5u l=76.5u
XC22 F B2 cap_cmim w=76.5u l=76.5u
XC23 F B2 cap_cmim w=76.5u l=76.5u
XC30 F B3 cap_cmim w=76.5u l=76.5u               ; bit 3: 8 Cu
XC31 F B3 cap_cmim w=76.5u l=76.5u
XC32 F B3 cap_cmim w=76.5u l=76.5u
XC33 F B3 cap_cmim w=76.5u l=76.5u
XC34 F B3 cap_cmim w=76.5u l=76.5u
XC35 F B3 cap_cmim w=76.5u l=76.5u
XC36 F B3 cap_cmim w=76.5u l=76.5u
XC37 F B3 cap_cmim w=76.5u l=76.5u

* switches scale with the bit, so every bit has the same R C
* the unit switch is about 0.7 k at slow corners against 60 k of the unit at 300 kHz
XS0 B0 CODE_H0 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
XS1 B1 CODE_H1 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
XS2 B2 CODE_H2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
XS3 B3 CODE_H3 VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8

* Estimated wire loads, until the pole is drawn: 0.15 fF a um from the drawn core's extraction
* (VINT 5.36 fF over 34.8 um, VCM 5.75 fF over 38.0 um), an upper value for the top metals. The
* 31 units stand in a grid about 475 um square at a pitch of 78.5 um.
CWF F VSS 0.50p          ; 3350 um: six rows of top plates joined by a spine; adds 0.2 to 0.35 % to Cfb
CWB3 B3 VSS 165f         ; 1100 um: eight bottom plates to their switch
CWB2 B2 VSS 90f          ; 600 um
CWB1 B1 VSS 45f          ; 300 um
CWB0 B0 VSS 23f          ; 150 um
.ends fb_pole
