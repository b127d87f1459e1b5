.subckt undefined a b
xfoo a b missing_cell
.ends

.subckt short_instance a b
xstack a b stack_two
.ends

.subckt stack_two top bottom mid
XC1 top mid cap_cmim w=10u l=10u
XC2 mid bottom cap_cmim w=10u l=10u
.ends

.subckt with_source a b
V1 a b 1.2
.ends

.subckt loop a b
xself a b loop
.ends

.subckt wrong_terminals a b
XM1 a b sg13_lv_nmos w=1u l=0.13u ng=1
.ends
