.subckt stack top bottom mid
XC1 top mid cap_cmim w=10u l=10u
XC2 mid bottom cap_cmim w={10u*1} l=10u
.ends
