* level_shift: CODE[3:0] and HOLD up from VDDD to VDD levels, SENSE_H down from VDD to VDDD levels.
* Budget (architecture.md, block table): up-shifters settle within 1 us at slow_cold (ss, 2.7 V,
* -20 C, vddd 1.08 V); down-shifter delay <= 20 ns; no static current. Every device on a VDD-level
* net is sg13_hv (R10); sg13_lv only where all its terminals stay within VDDD. SENSE_H input about 20 fF
* at most (it loads CMP of P; CMP of N carries an equal dummy).
* Up-shifter: cross-coupled hv PMOS latch set by hv NMOS pull-downs from the VDDD-level input and its
* lv complement; no static current once the latch has flipped. Power-up preset (R3): the latch is
* drawn to come up with its output high while VDDD is still below the NMOS threshold (wider PMOS and a
* gate capacitor on the side that rises), so CODE_H = 1 and HOLD_H = 0 through the supply ramp, the
* values of cal_ctrl's reset. HOLD uses the same cell on the swapped input pair and one more inverter.
* Down-shifter: an hv inverter supplied from VDDD (thick gate takes the VDD-level input), then an lv
* inverter; neither conducts statically with a rail-to-rail input.
* Bench: benches/level_shift.sp (tup_ns, tdown_ns, idd_ua, iddd_ua).

.subckt level_shift CODE3 CODE2 CODE1 CODE0 HOLD SENSE_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 HOLD_H SENSE
+ VDD VDDD VSS
* VDDD-level complements of the inputs: lv inverters, all terminals within VDDD
XI3 CODE3 CODE3B VDDD VSS level_shift_inv_lv
XI2 CODE2 CODE2B VDDD VSS level_shift_inv_lv
XI1 CODE1 CODE1B VDDD VSS level_shift_inv_lv
XI0 CODE0 CODE0B VDDD VSS level_shift_inv_lv
XIH HOLD HOLDB VDDD VSS level_shift_inv_lv
* up-shifters: output = first input at VDD level, preset high at power-up
XU3 CODE3 CODE3B CODE_H3 VDD VSS level_shift_up
XU2 CODE2 CODE2B CODE_H2 VDD VSS level_shift_up
XU1 CODE1 CODE1B CODE_H1 VDD VSS level_shift_up
XU0 CODE0 CODE0B CODE_H0 VDD VSS level_shift_up
XUH HOLDB HOLD HOLDB_H VDD VSS level_shift_up     ; swapped pair: HOLDB_H presets high, HOLD_H low
XMHP HOLD_H HOLDB_H VDD VDD sg13_hv_pmos w=2u l=0.4u   ; drives the Rh switch gate (about 0.2 pF) in ns
XMHN HOLD_H HOLDB_H VSS VSS sg13_hv_nmos w=1u l=0.45u
* down-shifter: SENSE_H (0..VDD) to SENSE (0..VDDD)
XMDP SB SENSE_H VDDD VDDD sg13_hv_pmos w=2u l=0.4u   ; hv gate takes VDD; w: 1.08 V of drive at ss cold
XMDN SB SENSE_H VSS VSS sg13_hv_nmos w=0.6u l=0.45u  ; gate area with XMDP about 1.1 um2: a few fF
XIS SB SENSE VDDD VSS level_shift_inv_lv
.ends level_shift

* lv inverter on VDDD: drives two hv NMOS gates (a few fF) or cal_ctrl's sense input
.subckt level_shift_inv_lv A Y VDDD VSS
XMP Y A VDDD VDDD sg13_lv_pmos w=1u l=0.13u     ; about 2x the NMOS for equal edges
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends level_shift_inv_lv

* up-shifter unit: IN, INB at VDDD levels; OUT = IN at VDD level
.subckt level_shift_up IN INB OUT VDD VSS
XMN1 A IN VSS VSS sg13_hv_nmos w=4u l=0.45u     ; must overpower XMP1 with only VDDD (1.08 V) on its gate
XMN2 B INB VSS VSS sg13_hv_nmos w=4u l=0.45u    ; matched to XMN1
XMP1 A B VDD VDD sg13_hv_pmos w=0.3u l=1u       ; weak, long: ratio against XMN1 at ss cold
XMP2 B A VDD VDD sg13_hv_pmos w=0.6u l=1u       ; 2x XMP1: B rises first at power-up (preset OUT high)
XMC1 VSS A VSS VSS sg13_hv_nmos w=2u l=1u       ; gate cap holds A low at power-up (preset)
XMC2 VDD B VDD VDD sg13_hv_pmos w=2u l=1u       ; gate cap pulls B up with VDD at power-up (preset)
XMOP OUT A VDD VDD sg13_hv_pmos w=2u l=0.4u     ; output buffer: drives a bank switch gate (0.2 pF) in ns
XMON OUT A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends level_shift_up
