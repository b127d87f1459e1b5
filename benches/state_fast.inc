* FAST-RANGE STATE
* Node levels in the middle of phase B in units of vdd, taken from the first
* pass of a fast run at tt with 120 settling periods.
.param ic_vout={3.19*vdd} ic_n1={1.0*vdd} ic_n2={2.535*vdd} ic_n3={2.535*vdd} ic_mid3={1.263*vdd}
.param ic_g1=0 ic_g2={2.535*vdd} ic_g3={1.0*vdd} ic_g4={3.163*vdd} ic_g4_n={2.34*vdd}
.param ic_pull_up2={0.935*vdd} ic_pull_up2_n={2.535*vdd} ic_pull_down2={0.61*vdd} ic_pull_down2_n={0.985*vdd}
.param ic_pull_up3={2.53*vdd} ic_pull_up3_n={1.80*vdd} ic_pull_down3={1.79*vdd} ic_pull_down3_n={1.0*vdd}
.param ic_xhung2_p={0.473*vdd} ic_xhung2_n={1.773*vdd} ic_xhung3_p={2.263*vdd} ic_xhung3_n={0.403*vdd}
.param ic_xhung4_p={1.172*vdd} ic_xhung4_n={2.086*vdd}
