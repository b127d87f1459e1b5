Kohva pump core alone, fast range, 50 uA, from a set state
* The phases come from pulse sources through kit inverters, timed as the
* generator times them: 5 ns dead gaps, plate edges in the middle of each gap.
* The run starts in the middle of phase B from the node levels that a fast run
* at tt settles to, and a 10 pF load lets the output settle within the run.

* CONDITIONS
.param vdd=1.2
.param period=50n
.param edge=0.2n
.param iload=50u
.param cload=10p
.param run_periods=30
.param window_periods=4
.csparam period={period}
.csparam run_periods={run_periods}
.csparam window_periods={window_periods}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* PHASES THROUGH KIT INVERTERS
* Each source is the complement of its line. At t=0 switch_b and plate_b are
* high, switch_b falls at 10 ns, the plates cross at 12.5 ns and switch_a
* rises at 15 ns.
vsrc_b src_b 0 pulse(0 {vdd} 10n {edge} {edge} {30n-edge} {period})
vsrc_b_n src_b_n 0 pulse({vdd} 0 10n {edge} {edge} {30n-edge} {period})
vsrc_a src_a 0 pulse({vdd} 0 15n {edge} {edge} {20n-edge} {period})
vsrc_a_n src_a_n 0 pulse(0 {vdd} 15n {edge} {edge} {20n-edge} {period})
vsrc_plate_a src_plate_a 0 pulse({vdd} 0 12.5n {edge} {edge} {25n-edge} {period})
vsrc_plate_b src_plate_b 0 pulse(0 {vdd} 12.5n {edge} {edge} {25n-edge} {period})
xline_b switch_b src_b vdd_bench 0 sg13g2_inv_16
xline_b_n switch_b_n src_b_n vdd_bench 0 sg13g2_inv_16
xline_a switch_a src_a vdd_bench 0 sg13g2_inv_16
xline_a_n switch_a_n src_a_n vdd_bench 0 sg13g2_inv_16
xline_plate_a plate_a src_plate_a vdd_bench 0 sg13g2_inv_4
xline_plate_b plate_b src_plate_b vdd_bench 0 sg13g2_inv_4

* DEVICE UNDER TEST
xdut vdd 0 switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd vout pump_core

* LOAD
vsense vout load 0
cload load 0 {cload}
bload load 0 i={iload*tanh(v(load)/0.1)}

* SET STATE
* Node levels in the middle of phase B in units of vdd, from the first pass of
* the fast bench at tt. Stack midpoints have no DC path, so they are set too.
.ic v(vout)={3.19*vdd} v(load)={3.19*vdd} v(xdut.n1)={1.0*vdd} v(xdut.n2)={2.535*vdd}
+ v(xdut.n3)={2.535*vdd} v(xdut.xchain_mid3)={1.263*vdd}
+ v(xdut.g1)=0 v(xdut.g2)={2.535*vdd} v(xdut.g3)={1.0*vdd} v(xdut.g4)={3.163*vdd}
+ v(xdut.g4_n)={2.34*vdd}
+ v(xdut.pull_up2)={0.935*vdd} v(xdut.pull_up2_n)={2.535*vdd}
+ v(xdut.pull_down2)={0.61*vdd} v(xdut.pull_down2_n)={0.985*vdd}
+ v(xdut.pull_up3)={2.53*vdd} v(xdut.pull_up3_n)={1.80*vdd}
+ v(xdut.pull_down3)={1.79*vdd} v(xdut.pull_down3_n)={1.0*vdd}
+ v(xdut.xhung2_mid_p)={0.473*vdd} v(xdut.xhung2_mid_n)={1.773*vdd}
+ v(xdut.xhung3_mid_p)={2.263*vdd} v(xdut.xhung3_mid_n)={0.403*vdd}
+ v(xdut.xhung4_mid_p)={1.172*vdd} v(xdut.xhung4_mid_n)={2.086*vdd}

.control
save v(vout) v(xdut.n1) v(xdut.n2) v(xdut.n3)
let run_end = run_periods * period
tran 100p $&run_end
rusage time

* FIGURES
let window_start = (run_periods - window_periods) * period
let last_start = run_end - period
meas tran ripple pp v(vout) from=$&last_start to=$&run_end
let ripple_mv = 1000 * ripple
print ripple_mv
meas tran vout avg v(vout) from=$&window_start to=$&run_end
.endc
.end
