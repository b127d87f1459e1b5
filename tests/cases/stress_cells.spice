* hierarchical sample for the stress check
.include stress_stack.spice

.subckt stage vdd vss gate drain
XM1 drain gate vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XM2 half gate vss vss
+ sg13_lv_nmos w = 1u l = 0.13u ng=1 $ spaced parameters on a continuation line
xstack drain vss half stack
XC1 drain vss cparasitic C=2f
.ends

.SUBCKT Core VDD VSS IN HIGH params: scale=1
Xstage vdd vss in high STAGE
XISO vss vdd vss isolbox ; wells on the rails
.ENDS Core
