* SLOW-RANGE STATE
* Node levels in the middle of phase B in units of vdd, taken from the first
* pass of a slow run at tt with 70 settling periods.
.param ic_vout={3.386*vdd} ic_n1={1*vdd} ic_n2={2.593*vdd} ic_n3={2.593*vdd} ic_mid3={1.292*vdd}
.param ic_g1=0 ic_g2={2.593*vdd} ic_g3={1*vdd} ic_g4={3.378*vdd} ic_g4_n={2.423*vdd}
.param ic_pull_up2={0.9855*vdd} ic_pull_up2_n={2.593*vdd} ic_pull_down2={0.6858*vdd} ic_pull_down2_n={0.9939*vdd}
.param ic_pull_up3={2.593*vdd} ic_pull_up3_n={1.57*vdd} ic_pull_down3={1.707*vdd} ic_pull_down3_n={1*vdd}
.param ic_xhung2_p={0.4979*vdd} ic_xhung2_n={1.802*vdd} ic_xhung3_p={2.294*vdd} ic_xhung3_n={0.2896*vdd}
.param ic_xhung4_p={1.213*vdd} ic_xhung4_n={2.192*vdd}
