* CONDITIONS
* vdd, slow, periods and the node levels come from model/blocks.py. slow=1 runs the slow range
* at 1 MHz with one buffer segment.
.param period={slow ? 1000n : 50n}
.param edge=0.2n
.csparam period={period}
.csparam vdd={vdd}
.csparam periods={periods}

* SUPPLIES
vsupply vdd 0 {vdd}
vsupply_generator vdd_generator 0 {vdd}
vbench vdd_bench 0 {vdd}
vlong_dead long_dead 0 {slow*vdd}
vfast fast 0 {(1-slow)*vdd}

* CLOCK THROUGH A KIT INVERTER
* The clock rises a quarter period in, so the run starts in the middle of
* phase B, where the start state is taken.
vclock clock_source 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})
xclock clk clock_source vdd_bench 0 sg13g2_inv_1

* DEVICE UNDER TEST
xgenerator clk vdd_generator long_dead switch_a switch_a_n switch_b switch_b_n plate_a plate_b
+ vdd_generator 0 nonoverlap
xcore vdd 0 switch_a switch_a_n switch_b switch_b_n plate_a plate_b fast vout
+ n1 n2 n3 plate1 plate2 plate3 pump_core_forced

* STAGE NODES ON THEIR LOADED WAVEFORMS
* Node k sits at level k with its plate low and rides beta k of its plate's
* step, the step between stages at the range's load. Each on switch then joins
* two equal levels and passes no charge, and each sense source gives what the
* shifters and gate controls take from its node.
vlevel1 level1 0 {level1}
vlevel2 level2 0 {level2}
vlevel3 level3 0 {level3}
eforce1 force1 level1 plate1 0 {beta1}
eforce2 force2 level2 plate2 0 {beta2}
eforce3 force3 level3 plate3 0 {beta3}
vnode1 force1 n1 0
vnode2 force2 n2 0
vnode3 force3 n3 0
vnode_out vout 0 {level_out}

* START
* Levels in the middle of phase B: a running pump's, in units of vdd from the
* node that each shifter rides on. Stack midpoints have no DC path.
.param n2_b={level2+beta2*vdd}
.ic v(xcore.xchain_mid3)={level3/2}
+ v(xcore.g1)=0 v(xcore.g2)={n2_b} v(xcore.g3)={level1}
+ v(xcore.g4)={level_out-0.03*vdd} v(xcore.g4_n)={level_out-0.85*vdd}
+ v(xcore.pull_up2)={n2_b-1.6*vdd} v(xcore.pull_up2_n)={n2_b}
+ v(xcore.pull_down2)={0.61*vdd} v(xcore.pull_down2_n)={0.985*vdd}
+ v(xcore.pull_up3)={level3} v(xcore.pull_up3_n)={level3-0.73*vdd}
+ v(xcore.pull_down3)={level1+0.79*vdd} v(xcore.pull_down3_n)={level1}
+ v(xcore.xhung2_mid_p)={n2_b-2.06*vdd} v(xcore.xhung2_mid_n)={n2_b-0.76*vdd}
+ v(xcore.xhung3_mid_p)={level3-0.27*vdd} v(xcore.xhung3_mid_n)={level3-2.13*vdd}
+ v(xcore.xhung4_mid_p)={level_out-2.02*vdd} v(xcore.xhung4_mid_n)={level_out-1.10*vdd}

.control
save v(switch_a) v(switch_b) v(plate1) v(plate2) v(plate3) v(vout) v(n1) v(n2) v(n3)
+ v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
+ i(vsupply) i(vsupply_generator) i(vnode1) i(vnode2) i(vnode3) i(vnode_out)
let stop = periods * period
let step = period / 500
tran $&step $&stop 0 0.5n
write forced.raw v(switch_a) v(switch_b) v(plate1) v(plate2) v(plate3) v(vout) v(n1) v(n2) v(n3)
+ v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
+ i(vsupply) i(vsupply_generator) i(vnode1) i(vnode2) i(vnode3) i(vnode_out)
rusage time
.endc
.end
