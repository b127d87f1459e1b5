* Hierarchical pump_core as the schematic netlists give it, for the turn-off and junction measurements. Each cell
* keeps its ports and the bulk of every MOS on a latch node or a gate drain; sizes are placeholders. The decoys are a
* PMOS outside the transfer chain and a shifter rail that is no latch node.
.subckt pump_core vdd vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b fast vout
xbuffer1 plate_a fast plate1 vdd vss plate_buffer
xbuffer2 plate_b fast plate2 vdd vss plate_buffer
xbuffer3 plate_a fast plate3 vdd vss plate_buffer
xchain vdd n1 n2 n3 vout g1 g2 g3 g4 plate1 plate2 plate3 vss transfer_chain
xgate1 switch_b switch_b g1 n1 vss gate_control
xhung2 switch_a switch_a_n pull_up2 pull_up2_n n2 vss shifter_hung
xstand2 switch_a switch_a_n pull_down2 pull_down2_n plate2 vss vss shifter_standing
xgate2 pull_up2 pull_down2 g2 n2 plate2 vdd vss gate_control_iso
xhung3 switch_b switch_b_n pull_up3 pull_up3_n n3 vss shifter_hung
xstand3 switch_b switch_b_n pull_down3 pull_down3_n n1 n1 vss shifter_standing
xgate3 pull_up3 pull_down3 g3 n3 n1 n1 vss gate_control_iso
xhung4 switch_a switch_a_n g4_n g4 vout vss shifter_hung_gate
.ends pump_core

.subckt plate_buffer in fast plate vdd vss
XMup plate in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdown plate in vss vss sg13_lv_nmos w=1u l=0.13u
XMdecoy vss fast vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt transfer_chain vdd n1 n2 n3 vout g1 g2 g3 g4 plate1 plate2 plate3 vss
XM1 n1 g1 vdd n1 sg13_hv_pmos w=1u l=0.45u
XM2 n2 g2 n1 n2 sg13_hv_pmos w=1u l=0.45u
XM3 n3 g3 n2 n3 sg13_hv_pmos w=1u l=0.45u
XM4 vout g4 n3 vout sg13_hv_pmos w=1u l=0.45u
XC1 n1 plate1 cap_cmim w=1u l=1u
XC2 n2 plate2 cap_cmim w=1u l=1u
XC3A n3 mid3 cap_cmim w=1u l=1u
XC3B mid3 plate3 cap_cmim w=1u l=1u
.ends

.subckt gate_control pull_up pull_down gate hi lo
XM1 gate pull_up hi hi sg13_hv_pmos w=1u l=0.45u
XM2 gate pull_down lo lo sg13_hv_nmos w=1u l=0.45u
XC1 gate lo cparasitic C=15f
.ends

.subckt gate_control_iso pull_up pull_down gate hi lo nwell vss
XM1 gate pull_up hi hi sg13_hv_pmos w=1u l=0.45u
XM2 stack pull_down lo lo sg13_hv_nmos w=1u l=0.45u
XM3 gate pull_up stack lo sg13_hv_nmos w=1u l=0.45u
XD1 lo nwell vss isolbox l=6u w=6u
.ends

.subckt shifter_hung kick_p kick_n out_p out_n rail vss
XM1 out_p out_n rail rail sg13_hv_pmos w=1u l=0.45u
XM2 out_n out_p rail rail sg13_hv_pmos w=1u l=0.45u
XC1 out_p mid_p cap_cmim w=1u l=1u
XC2 mid_p kick_p cap_cmim w=1u l=1u
XC3 out_n mid_n cap_cmim w=1u l=1u
XC4 mid_n kick_n cap_cmim w=1u l=1u
.ends

.subckt shifter_standing kick_p kick_n out_p out_n rail body vss
XM1 out_p out_n rail body sg13_hv_nmos w=1u l=0.45u
XM2 out_n out_p rail body sg13_hv_nmos w=1u l=0.45u
XC1 out_p kick_p cap_cmim w=1u l=1u
XC2 out_n kick_n cap_cmim w=1u l=1u
.ends

.subckt shifter_hung_gate kick_p kick_n out_p out_n rail vss
XM1 out_p out_n rail rail sg13_hv_pmos w=1u l=0.45u
XM2 out_n out_p rail rail sg13_hv_pmos w=1u l=0.45u
XC1 out_p kick_p cap_cmim w=1u l=1u
XC3 out_n kick_n cap_cmim w=1u l=1u
XM3 clamp_p clamp_p rail rail sg13_hv_pmos w=1u l=0.5u
XM4 out_p out_p clamp_p rail sg13_hv_pmos w=1u l=0.5u
.ends
