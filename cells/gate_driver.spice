* gate_driver: break-before-make drive of the output leg of one polarity.
* GP = NAND(CMP, not GN) and GN = NOR(CMP, not GP), each through two tapered inverters, so GP
* falls (PMOS on) only after GN has fallen, and GN rises (NMOS on) only after GP has risen.
* CMP rises: GN falls, then GP falls (OUT goes high). CMP falls: GP rises, then GN rises.
* The dead time is the feedback path: a sense chain of three inverters from each leg gate
* (XS*, XT*), then the NAND or NOR and its two inverters. Each sense chain starts with a weak,
* long-L inverter into a MIM load, so the dead time stays above 2 ns at fast_cold and under 8 ns at slow_hot.
* Budget (architecture.md, gate_driver row): dead time 2 to 8 ns on both edges at every corner,
* shortest at fast_cold; no cross-conduction; driver plus leg delay <= 10 ns at tt.
* Bench: benches/core_delay.sp. Loads: GP about 16 pF, GN about 5.5 pF (output_leg).
.subckt gate_driver CMP GP GN VDD VSS
* GP side: NAND(CMP, NGN) -> A1 -> A2 = GP
XNA1 NA NGN NX VSS sg13_hv_nmos w=12u l=0.45u ng=2     ; NAND series pair: the late input (NGN) next to the output
XNA2 NX CMP VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2     ; 12u: two in series match the 8u PMOS
XPA1 NA CMP VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2       ; CMP input about 38 fF in all
XPA2 NA NGN VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XA1N A1 NA VSS VSS sg13_hv_nmos w=30u l=0.45u ng=6      ; fan-out about 4.5 from the NAND
XA1P A1 NA VDD VDD sg13_hv_pmos w=60u l=0.4u ng=12
XA2N GP A1 VSS VSS sg13_hv_nmos w=240u l=0.45u ng=24    ; pulls GP down: PMOS leg on (second edge)
XA2P GP A1 VDD VDD sg13_hv_pmos w=480u l=0.4u ng=48     ; pulls GP up: PMOS leg off (first edge); fan-out 12 into 16 pF
* GN side: NOR(CMP, NGP) -> B1 -> B2 = GN
XNB1 NB CMP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1      ; NOR parallel NMOS
XNB2 NB NGP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPB1 NY CMP VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4      ; NOR series PMOS, CMP at the top
XPB2 NB NGP NY VDD sg13_hv_pmos w=16u l=0.4u ng=4
XB1N B1 NB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4      ; fan-out about 3 from the NOR
XB1P B1 NB VDD VDD sg13_hv_pmos w=40u l=0.4u ng=8
XB2N GN B1 VSS VSS sg13_hv_nmos w=120u l=0.45u ng=12    ; pulls GN down: NMOS leg off (first edge)
XB2P GN B1 VDD VDD sg13_hv_pmos w=240u l=0.4u ng=24     ; pulls GN up: NMOS leg on (second edge); fan-out 8 into 5.5 pF
* sense chains (dead time): GN -> NGN (inverting), GP -> NGP (inverting)
XS1N SN1 GN VSS VSS sg13_hv_nmos w=1u l=4u ng=1         ; weak first stage (L = 4u) into XCS1: sets the dead time
XS1P SN1 GN VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XCS1 SN1 VSS cap_cmim w=6u l=6u                         ; 58 fF: rise dead time >= 2 ns at fast_cold
XS2N SN2 SN1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2P SN2 SN1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XS3N NGN SN2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1     ; drives one NAND input
XS3P NGN SN2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XT1N TP1 GP VSS VSS sg13_hv_nmos w=1u l=4u ng=1         ; same chain on the GP side
XT1P TP1 GP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XCT1 TP1 VSS cap_cmim w=8u l=8u                         ; 100 fF: GP's own edge is faster, so more delay here
XT2N TP2 TP1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2P TP2 TP1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT3N NGP TP2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1     ; drives one NOR input
XT3P NGP TP2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
.ends gate_driver
