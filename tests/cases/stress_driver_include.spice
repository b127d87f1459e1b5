.include sg13g2_stdcell.spice

.subckt driver in out vdd vss
xinv out in vdd vss sg13g2_inv_1
.ends
