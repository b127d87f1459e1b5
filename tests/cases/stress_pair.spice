.subckt pair top a b vss
XC1 top mid cap_cmim w=20u l=20u
XC2 mid vss cap_cmim w=20u l=20u
XMA a vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB b vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
