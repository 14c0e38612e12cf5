.subckt fb_pole OUT X K HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 VDD VSS
* tau = Cfb (RfbA || RfbB) in phase, where K carries no current; T^2 ~ 48 tau td sizes C0
* (the first-harmonic phase condition reads 9 % high). Cu = 62 um square, 5.8 pF, so C0 = 128 pF.
* The corners need Cfb over a span of 1.78 against the bank's 31/16, and 62 um units put that
* span in the middle of the bank: slow_hot trims near code 1 and fast_cold near code 14.
* Differential transresistance RfbA + RfbB + RfbA RfbB / (Rk/2) = 736 k, so the integrator's
* 368 k Rin gives a gain of 2 with Rk in place.

* rppd, w = 1u for matching and noise; l from a tt run (384u gave 98.7 k)
XRA OUT F VSS rppd w=1u l=291.8u               ; RfbA 75 k: below RfbB, so the noise gain 1 + RfbA/(Rk/2) + 2 is 6.4
XRB F X VSS rppd w=1u l=583.5u                 ; RfbB 150 k: RfbA || RfbB = 50 k as before
XRK F K VSS rppd w=1u l=85.58u                 ; Rk/2 22 k: (RfbA || RfbB)/(Rk/2) = 2.3 holds the worst mismatch phase near 2 %
XRH F H VSS rppd w=1u l=28.85u                 ; Rh/2 7.5 k: across Rk while calibrating, never a short
XMH H HOLD_H K VSS sg13_hv_nmos w=20u l=0.45u ng=4   ; on-resistance about 0.2 k at 2.7 V

* fixed part, 16 Cu: one instance, since its mismatch moves tau and not the steps
XCF F VSS cap_cmim w=62u l=62u m=16          ; 0.72 C0 = 92 pF

* bank units, one instance each; bottom plates switched
XC00 F B0 cap_cmim w=62u l=62u               ; bit 0: 1 Cu
XC10 F B1 cap_cmim w=62u l=62u               ; bit 1: 2 Cu
XC11 F B1 cap_cmim w=62u l=62u
XC20 F B2 cap_cmim w=62u l=62u               ; bit 2: 4 Cu
XC21 F B2 cap_cmim w=62u l=62u
XC22 F B2 cap_cmim w=62u l=62u
XC23 F B2 cap_cmim w=62u l=62u
XC30 F B3 cap_cmim w=62u l=62u               ; bit 3: 8 Cu
XC31 F B3 cap_cmim w=62u l=62u
XC32 F B3 cap_cmim w=62u l=62u
XC33 F B3 cap_cmim w=62u l=62u
XC34 F B3 cap_cmim w=62u l=62u
XC35 F B3 cap_cmim w=62u l=62u
XC36 F B3 cap_cmim w=62u l=62u
XC37 F B3 cap_cmim w=62u l=62u

* switches scale with the bit, so every bit has the same R C
* the unit switch is about 1 k at slow corners against 86 k of the unit at 300 kHz
XS0 B0 CODE_H0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XS1 B1 CODE_H1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XS2 B2 CODE_H2 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
XS3 B3 CODE_H3 VSS VSS sg13_hv_nmos w=32u l=0.45u ng=8
.ends fb_pole
