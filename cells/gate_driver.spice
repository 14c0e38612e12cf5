.subckt gate_driver CMP GP GN VDD VSS
* break-before-make: GP = nand(CMP, not GN) and GN = nor(CMP, not GP), each through two tapered
* inverters, so the pmos turns on only after GN has fallen and the nmos only after GP has risen.
* the dead time is the sense chain from each leg gate back to the nand or nor; its first stage is
* weak and loaded by a mim so it stays above 2 ns at fast_cold.

* gp side
XNA1 NA NGN NX VSS sg13_hv_nmos w=12u l=0.45u ng=2     ; late input next to the output
XNA2 NX CMP VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2     ; two in series match the 8u pmos
XPA1 NA CMP VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2       ; CMP input about 38 fF in all
XPA2 NA NGN VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XA1N A1 NA VSS VSS sg13_hv_nmos w=30u l=0.45u ng=6      ; fan-out about 4.5
XA1P A1 NA VDD VDD sg13_hv_pmos w=60u l=0.4u ng=12
XA2N GP A1 VSS VSS sg13_hv_nmos w=240u l=0.45u ng=24    ; pmos leg on, second edge
XA2P GP A1 VDD VDD sg13_hv_pmos w=480u l=0.4u ng=48     ; pmos leg off, first edge; fan-out 12 into 16 pF

* gn side
XNB1 NB CMP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XNB2 NB NGP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPB1 NY CMP VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4      ; CMP at the top
XPB2 NB NGP NY VDD sg13_hv_pmos w=16u l=0.4u ng=4
XB1N B1 NB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4      ; fan-out about 3
XB1P B1 NB VDD VDD sg13_hv_pmos w=40u l=0.4u ng=8
XB2N GN B1 VSS VSS sg13_hv_nmos w=120u l=0.45u ng=12    ; nmos leg off, first edge
XB2P GN B1 VDD VDD sg13_hv_pmos w=240u l=0.4u ng=24     ; nmos leg on, second edge; fan-out 8 into 5.5 pF

* sense chains
XS1N SN1 GN VSS VSS sg13_hv_nmos w=1u l=4u ng=1         ; weak, l = 4u: sets the dead time
XS1P SN1 GN VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XCS1 SN1 VSS cap_cmim w=2.5u l=2.5u                     ; 9 fF plus about 30 fF of drawn wiring: rising dead time 3.2 to 7.1 ns
XS2N SN2 SN1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2P SN2 SN1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XS3N NGN SN2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XS3P NGN SN2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XT1N TP1 GP VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XT1P TP1 GP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XCT1 TP1 VSS cap_cmim w=6u l=6u                         ; 54 fF plus about 30 fF of drawn wiring: GP's own edge is faster
XT2N TP2 TP1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT2P TP2 TP1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XT3N NGP TP2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XT3P NGP TP2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
.ends gate_driver
