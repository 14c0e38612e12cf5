.subckt level_shift CODE3 CODE2 CODE1 CODE0 HOLD SENSE_H CODE_H3 CODE_H2 CODE_H1 CODE_H0 HOLD_H SENSE
+ VDD VDDD VSS
* the up-shifters come up with CODE_H and HOLD_H high while VDDD is still below the nmos
* threshold, the values of the logic's reset, so no bank plate floats and the inputs stay muted
* during the supply ramp

* input complements, lv: every terminal within VDDD
XI3 CODE3 CODE3B VDDD VSS level_shift_inv_lv
XI2 CODE2 CODE2B VDDD VSS level_shift_inv_lv
XI1 CODE1 CODE1B VDDD VSS level_shift_inv_lv
XI0 CODE0 CODE0B VDDD VSS level_shift_inv_lv
XIH HOLD HOLDB VDDD VSS level_shift_inv_lv

* up-shifters
XU3 CODE3 CODE3B CODE_H3 VDD VSS level_shift_up
XU2 CODE2 CODE2B CODE_H2 VDD VSS level_shift_up
XU1 CODE1 CODE1B CODE_H1 VDD VSS level_shift_up
XU0 CODE0 CODE0B CODE_H0 VDD VSS level_shift_up
XUH HOLD HOLDB HOLD_H VDD VSS level_shift_up

* down-shifter
XMDP SB SENSE_H VDDD VDDD sg13_hv_pmos w=2u l=0.4u   ; thick gate takes VDD; w for 1.08 V of drive at slow_cold
XMDN SB SENSE_H VSS VSS sg13_hv_nmos w=0.6u l=0.45u  ; SENSE_H load a few fF
XIS SB SENSE VDDD VSS level_shift_inv_lv
* wire loads: the block is about 60 um across, so its own nets are short; the runs of CODE_H,
* HOLD_H and SENSE_H to the polarities are estimated in the driver subcircuit
.ends level_shift

.subckt level_shift_inv_lv A Y VDDD VSS
XMP Y A VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends level_shift_inv_lv

.subckt level_shift_up IN INB OUT VDD VSS
XMN1 A IN VSS VSS sg13_hv_nmos w=4u l=0.45u     ; overpowers XMP1 with 1.08 V on its gate
XMN2 B INB VSS VSS sg13_hv_nmos w=4u l=0.45u    ; matched to XMN1
XMP1 A B VDD VDD sg13_hv_pmos w=0.3u l=1u       ; weak and long: ratio against XMN1 at slow_cold
XMP2 B A VDD VDD sg13_hv_pmos w=0.6u l=1u       ; 2x XMP1: B rises first at power-up
XMC1 VSS A VSS VSS sg13_hv_nmos w=2u l=1u       ; gate cap holds A low at power-up
XMC2 VDD B VDD VDD sg13_hv_pmos w=2u l=1u       ; gate cap pulls B up with VDD
XMOP OUT A VDD VDD sg13_hv_pmos w=2u l=0.4u     ; bank switch gate, about 0.2 pF
XMON OUT A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends level_shift_up
