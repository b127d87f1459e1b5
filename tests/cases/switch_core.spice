* Flat pump_core as an extraction writes it, two fingers for M1 and plate1's pull-up, and decoys on the same nets
.subckt pump_core vdd vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b fast vout
X0 g1 switch_b vss vss sg13_hv_nmos w=1u l=0.45u
X3 vdd g1 n1 n1 sg13_hv_pmos w=30u l=0.45u
X4 n1 g1 g1 n1 sg13_hv_pmos w=10u l=0.45u
X7 n1 g1 vdd n1 sg13_hv_pmos w=30u l=0.45u
X9 n2 g2 n1 n2 sg13_hv_pmos w=24u l=0.45u
X11 n3 g3 n2 n3 sg13_hv_pmos w=24u l=0.45u
X12 vout g4 n3__1 vout sg13_hv_pmos w=48u l=0.45u
X13 n1 plate1 cap_cmim w=89.4u l=89.4u
X14 plate1 gate_p0 vdd vdd sg13_lv_pmos w=22u l=0.13u
X15 vdd gate_p_group plate1 vdd sg13_lv_pmos w=154u l=0.13u
X16 plate1 gate_n0 vss vss sg13_lv_nmos w=9u l=0.13u
X17 plate2 gate_p0 vdd vdd sg13_lv_pmos w=22u l=0.13u
X18 plate3__2 gate_p0 vdd vdd sg13_lv_pmos w=22u l=0.13u
X19 plate2 plate2 vdd vdd sg13_hv_pmos w=1u l=0.45u
C1 n1 vss 12f
.ends pump_core
