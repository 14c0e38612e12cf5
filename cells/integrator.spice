* integrator: inverting integrator of one polarity (Rin, Cint and a two-stage Miller op-amp).
* Budget (architecture.md, block table): A0 >= 70 dB; GBW >= 35 MHz with PM >= 55 deg as an
* integrator; offset sigma <= 0.8 mV (R8); input noise <= 40 nV/rtHz A-weighted band (R9);
* 150 uA at tt. Benches: integrator_ac.sp, integrator_offset.sp, integrator_noise.sp.
* Op-amp: - input on X, + input on VCM, output VINT. PMOS input pair (VCM = VDD/2 leaves
* VDD/2 for the tail and |Vgs|), NMOS mirror, NMOS common-source second stage, Miller Cc with Rz.
* IB: 5 uA sunk by the bias block through the diode MB; tail 60 uA, second stage 80 uA (145 uA).
* Vlp is a 0 V loop-gain probe (Tian injection in integrator_ac.sp); it carries no DC or AC.
.subckt integrator VIN X VINT VCM IB VDD VSS
* input network
XRin VIN X VSS rppd w=1u l=773u                 ; 200 kohm: 260 ohm/sq x 769 sq, sets gain with Rk (R4)
XCint X VINT cap_cmim w=57.7u l=57.7u           ; 5 pF at 1.5 fF/um2: ramp slope at the comparator
* bias
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1   ; diode for 5 uA; L = 2u: mirror accuracy and ro
XM5 TAIL IB VDD VDD sg13_hv_pmos w=4u l=2u m=12 ; tail 60 uA = 12 x 5 uA; Vdsat ~0.25 V leaves headroom at 2.7 V
* input pair: - input (X) on M1, + input (VCM) on M2
XM1 D1 X TAIL TAIL sg13_hv_pmos w=200u l=1u ng=10   ; 200 um2: sigma(dVt) 0.45 mV (4.5 mV um); gm/Id ~14 for GBW; bulk on source: no body effect, headroom at 2.7 V
XM2 D2 VCM TAIL TAIL sg13_hv_pmos w=200u l=1u ng=10 ; matched to M1, separate instance for mismatch
* NMOS mirror load (diode on the M1 side, output on the M2 side)
XM3 D1 D1 VSS VSS sg13_hv_nmos w=14u l=6u       ; 84 um2, W/L 2.3: low gm3/gm1 for offset and flicker (R8, R9); mirror pole ~60 MHz
XM4 D2 D1 VSS VSS sg13_hv_nmos w=14u l=6u       ; matched to M3
* second stage
XM6 VO D2 VSS VSS sg13_hv_nmos w=130u l=1u ng=10 ; gm6 ~1.1 mS at 80 uA: second pole ~3x GBW
XM7 VO IB VDD VDD sg13_hv_pmos w=4u l=2u m=16   ; 80 uA = 16 x 5 uA
* Miller compensation
XCc D2 NZ cap_cmim w=25.8u l=25.8u              ; 1.0 pF: GBW = gm1 / (2 pi Cc), >= 35 MHz at slow_hot
XRz NZ VO VSS rppd w=1u l=9u                    ; ~2.4 kohm > (1/gm6)(1 + (C1+C2)/Cc): LHP zero below p2, +10 deg PM
Vlp VO VINT 0                                   ; loop-gain probe, 0 V
.ends integrator
