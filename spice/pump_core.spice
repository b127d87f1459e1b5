.subckt pump_core vdd vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b fast vout

* PLATE BUFFERS
xbuffer1 plate_a fast plate1 vdd vss plate_buffer
xbuffer2 plate_b fast plate2 vdd vss plate_buffer
xbuffer3 plate_a fast plate3 vdd vss plate_buffer

* TRANSFER CHAIN
xchain vdd n1 n2 n3 vout g1 g2 g3 g4 plate1 plate2 plate3 vss transfer_chain

* M1 GATE, between vss and n1
xgate1 switch_b switch_b g1 n1 vss gate_control

* M2 GATE, between plate2 and n2
xhung2 switch_a switch_a_n pull_up2 pull_up2_n n2 vss shifter_hung
xstand2 switch_a switch_a_n pull_down2 pull_down2_n plate2 vss vss shifter_standing
xgate2 pull_up2 pull_down2 g2 n2 plate2 vdd vss gate_control_iso

* M3 GATE, between n1 and n3
xhung3 switch_b switch_b_n pull_up3 pull_up3_n n3 vss shifter_hung
xstand3 switch_b switch_b_n pull_down3 pull_down3_n n1 n1 vss shifter_standing
xgate3 pull_up3 pull_down3 g3 n3 n1 n1 vss gate_control_iso

* M4 GATE, kicked down from vout
xhung4 switch_a switch_a_n g4_n g4 vout vss shifter_hung_gate

.ends pump_core
