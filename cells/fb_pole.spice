* fb_pole: the feedback pole of one polarity, its 4-bit trim bank, and its half of the coupling.
*
* OUT --RfbA-- F --RfbB-- X (integrator's virtual ground at VCM)
*              |--Rk/2-- K (the other polarity's Rk/2 meets it there)
*              |--Rh/2--[HOLD_H switch]-- K (adds Rh in parallel with Rk while calibrating, R2)
*              +--Cfb = 16 Cu fixed + (1, 2, 4, 8) Cu switched to VSS by CODE_H3..0
*
* Budget (architecture, block table): RfbA, RfbB, Rk/2 (rppd), Rh/2 with its switch, Cfb and bank
* (cap_cmim). Measured by the cal bench (fsw against code) and the fsw_idle row.
*
* Sizing (R5, R6): in phase K carries no current, so tau = Cfb (RfbA || RfbB) = 50 k Cfb, and the
* time-domain relay solution T^2 ~ 48 tau td (never the first-harmonic phase condition, which reads
* 9 % high) gives, for T = 3.33 us and the loop delay measured by core_delay and integrator_ac at tt,
* Cfb = T^2 / (48 td 50 k). The bank of the plan (R7): Cfb = 0.72 C0 + (1, 2, 4, 8) x 0.045 C0, so
* with Cu = 0.045 C0 the fixed part is exactly 16 Cu and codes 0 to 15 give 16 to 31 Cu
* (0.72 to 1.40 C0); fsw moves as Cfb^-1/2, x1.18 to x0.85 of its value at C0.
* Cu = 67 x 67 um cap_cmim = 6.74 pF, so C0 = 150 pF: sized for td = 33 ns at tt (about 30.5 ns from
* VINT to OUT in the loop plus 2.7 ns of integrator excess phase), so that tt calibrates near code 6.
*
* Reset holds CODE = 15 so every bottom plate is tied to VSS through the supply ramp and reset (R3).
* Gain (R4): differential transresistance RfbA + RfbB + RfbA RfbB / (Rk/2) = 400 k, so Rin = 200 k
* in the integrator gives a differential gain of 2 with Rk in place.
.subckt fb_pole OUT X K HOLD_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 VDD VSS
* Resistors: rppd 260 ohm/sq; w = 1u for matching and noise, l from a tt run (384u gave 98.7 k).
XRA OUT F VSS rppd w=1u l=389u                 ; RfbA = 100 k: with RfbB sets tau with Cfb
XRB F X VSS rppd w=1u l=389u                   ; RfbB = 100 k: feedback current into the integrator
XRK F K VSS rppd w=1u l=194.3u                 ; Rk/2 = 50 k: coupling, first cut from R1 (lock range)
XRH F H VSS rppd w=1u l=28.85u                 ; Rh/2 = 7.5 k: Rh = 15 k parallel with Rk under HOLD (R2)
XMH H HOLD_H K VSS sg13_hv_nmos w=20u l=0.45u ng=4   ; HOLD switch: Ron ~ 0.2 k << 7.5 k at F ~ VDD/2, 2.7 V
* Fixed part of Cfb: 16 Cu. One instance of 16 copies: its mismatch moves tau, not the bank's steps.
XCF F VSS cap_cmim w=67u l=67u m=16            ; 0.72 C0 = 108 pF
* Bank: one instance a unit, so each unit draws its own mismatch; top plate on F, bottom plate switched.
XC00 F B0 cap_cmim w=67u l=67u                 ; bit 0: 1 Cu
XC10 F B1 cap_cmim w=67u l=67u                 ; bit 1: 2 Cu
XC11 F B1 cap_cmim w=67u l=67u
XC20 F B2 cap_cmim w=67u l=67u                 ; bit 2: 4 Cu
XC21 F B2 cap_cmim w=67u l=67u
XC22 F B2 cap_cmim w=67u l=67u
XC23 F B2 cap_cmim w=67u l=67u
XC30 F B3 cap_cmim w=67u l=67u                 ; bit 3: 8 Cu
XC31 F B3 cap_cmim w=67u l=67u
XC32 F B3 cap_cmim w=67u l=67u
XC33 F B3 cap_cmim w=67u l=67u
XC34 F B3 cap_cmim w=67u l=67u
XC35 F B3 cap_cmim w=67u l=67u
XC36 F B3 cap_cmim w=67u l=67u
XC37 F B3 cap_cmim w=67u l=67u
* Bottom-plate switches, width in step with the bit so every bit's R Cbit is the same:
* 1/(2 pi 300k Cu) = 79 k against Ron ~ 1 k for the unit switch at 2.7 V, ss: about 1 % of the unit.
XS0 B0 CODE_H0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XS1 B1 CODE_H1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XS2 B2 CODE_H2 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
XS3 B3 CODE_H3 VSS VSS sg13_hv_nmos w=32u l=0.45u ng=8
.ends fb_pole
