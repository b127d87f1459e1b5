Kohva fast range, 50 uA, converged start
* The logic is not simulated here: no control input moves, so run and fast
* are tied to vdd and long_dead to vss, the levels the logic holds in the
* fast range.

.include ../spice/pump_core.spice
.include state_fast.inc
.include pump_state.inc
.include ../build/switches.inc

* INTEGRATION
* Trapezoidal, barely damped, in place of the gear of [spice] options. With M2
* drawn a hundred times too long, n1 rises 1.65 V above M2's well at each plate
* edge, and M2's internal junction nodes, behind the kit's junction resistance
* that grows with length, jump within picoseconds. Gear's step collapsed there.
* Undamped trapezoidal rings on the generator's line currents.
.options method=trap xmu=0.48

* CONDITIONS
.param vdd=1.2
.param period=50n
.param edge=0.2n
.param iload=50u
.param cload_settle=25p
.param cload_measured=100p
.param cload={cload_measured}
.param settle_periods=40
.param run_periods=16
.param window_periods=12
.csparam period={period}
.csparam cload_settle={cload_settle}
.csparam cload_measured={cload_measured}
.csparam settle_periods={settle_periods}
.csparam run_periods={run_periods}
.csparam window_periods={window_periods}

* SUPPLIES
* The generator has a supply of its own, for the loss table.
vsupply vdd 0 {vdd}
vsupply_generator vdd_generator 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK THROUGH A KIT INVERTER
* The source falls at clock_delay and every whole period after it, so clk
* rises there.
.param clock_delay=0
vclock clock_source 0 pulse({vdd} 0 {clock_delay} {edge} {edge} {period/2-edge} {period})
xclock clk clock_source vdd_bench 0 sg13g2_inv_1

* DEVICE UNDER TEST
* kohva_analog's two cells as it connects them, with a sense source on each
* line from the generator to the core, for the loss table. run and fast are
* high and long_dead low, as in the fast range.
.subckt sensed_analog vdd vdd_generator vss clk vout
xgenerator clk vdd_generator vss switch_a_out switch_a_n_out switch_b_out switch_b_n_out plate_a_out
+ plate_b_out vdd_generator vss nonoverlap
vswitch_a switch_a_out switch_a 0
vswitch_a_n switch_a_n_out switch_a_n 0
vswitch_b switch_b_out switch_b 0
vswitch_b_n switch_b_n_out switch_b_n 0
vplate_a plate_a_out plate_a 0
vplate_b plate_b_out plate_b 0
xcore vdd vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd vout pump_core
.ends sensed_analog
xdut vdd vdd_generator 0 clk vout sensed_analog

* LOAD
* The sink falls to zero near ground, so a pump that has not started draws
* no current it cannot give.
vsense vout load 0
cload load 0 {cload}
bload load 0 i={iload*tanh(v(load)/0.1)}

.control
save v(vout) v(vdd) i(vsupply) i(vsense)
+ v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.xchain_mid3)
+ v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g4_n)
+ v(xdut.xcore.pull_up2) v(xdut.xcore.pull_up2_n) v(xdut.xcore.pull_down2) v(xdut.xcore.pull_down2_n)
+ v(xdut.xcore.pull_up3) v(xdut.xcore.pull_up3_n) v(xdut.xcore.pull_down3) v(xdut.xcore.pull_down3_n)
+ v(xdut.xcore.xhung2_mid_p) v(xdut.xcore.xhung2_mid_n) v(xdut.xcore.xhung3_mid_p)
+ v(xdut.xcore.xhung3_mid_n) v(xdut.xcore.xhung4_mid_p) v(xdut.xcore.xhung4_mid_n)

* FIRST PASS
* A small output capacitor lets every stage node and stack midpoint settle.
alterparam cload = $&cload_settle
reset
* The state is taken in the middle of phase B, where no line moves, and the
* measured pass starts there by delaying its clock a quarter period.
let settle_end = (settle_periods - 0.25) * period
* The state error falls by about a tenth each period, so 40 periods leave
* under 2 mV at any corner. Only the end state is used, but with a 1 ns step
* limit ngspice stopped on a switch line edge of a tree with a weak M2, and
* 0.5 ns costs no run time.
tran 100p $&settle_end 0 0.5n
rusage time
let last = length(time) - 1
let found = v(vout)[last]
* The sawtooth of the output shrinks with the larger capacitor, so its start
* moves towards the mean of the last period by the same ratio.
let last_period = settle_end - period
meas tran settle_mean avg v(vout) from=$&last_period to=$&settle_end
let found = found + (settle_mean - found) * (1 - cload_settle / cload_measured)
alterparam ic_vout = $&found
foreach node n1 n2 n3 g1 g2 g3 g4 g4_n pull_up2 pull_up2_n pull_down2 pull_down2_n pull_up3 pull_up3_n pull_down3 pull_down3_n
  let found = v(xdut.xcore.{$node})[last]
  alterparam ic_{$node} = $&found
end
let found = v(xdut.xcore.xchain_mid3)[last]
alterparam ic_mid3 = $&found
foreach cell xhung2 xhung3 xhung4
  let found = v(xdut.xcore.{$cell}_mid_p)[last]
  alterparam ic_{$cell}_p = $&found
  let found = v(xdut.xcore.{$cell}_mid_n)[last]
  alterparam ic_{$cell}_n = $&found
end

* MEASURED PASS
* 100 pF again, from the first pass's state in the middle of phase B.
alterparam cload = $&cload_measured
let quarter = period / 4
alterparam clock_delay = $&quarter
reset
* The gates and the shifter latch nodes are for the turn-off margin and the
* latch junctions.
save v(vout) v(vdd) i(vsupply) i(vsupply_generator) i(vsense) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3)
+ v(xdut.xcore.plate1) v(xdut.xcore.plate2) v(xdut.xcore.plate3)
+ v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g4_n)
+ v(xdut.xcore.pull_up2) v(xdut.xcore.pull_up2_n) v(xdut.xcore.pull_up3) v(xdut.xcore.pull_up3_n)
+ v(xdut.xcore.pull_down2) v(xdut.xcore.pull_down2_n) v(xdut.xcore.pull_down3) v(xdut.xcore.pull_down3_n)
foreach line switch_a switch_a_n switch_b switch_b_n plate_a plate_b
  save i(v.xdut.v{$line})
end
* Each transfer switch is one device or, once drawn, one device a finger.
* build/switches.inc lists them.
foreach finger $m1_fingers $m2_fingers $m3_fingers $m4_fingers
  save @n.xdut.xcore.{$finger}.nsg13_hv_pmos[ids]
end
foreach finger $up1_fingers $up2_fingers $up3_fingers
  save @n.xdut.xcore.{$finger}.nsg13_lv_pmos[ids]
end
let run_end = run_periods * period + quarter
let window_start = (run_periods - window_periods) * period + quarter
* The same step limit as the first pass.
tran 100p $&run_end $&window_start 0.5n

* WAVEFORMS FOR THE POST SCRIPT
* The vectors made before tran stay with the first plot, so they are made again.
let quarter = period / 4
let run_end = run_periods * period + quarter
let window_start = (run_periods - window_periods) * period + quarter
* The PSP model gives the channel current as a magnitude, so its direction
* is taken from the voltage across each switch.
let i_out = i(vsense)
let i_core = -i(vsupply)
let i_generator = -i(vsupply_generator)
let i_supply = i_core + i_generator
let on_m1 = 0 * time
foreach finger $m1_fingers
  let on_m1 = on_m1 + abs(@n.xdut.xcore.{$finger}.nsg13_hv_pmos[ids])
end
let on_m2 = 0 * time
foreach finger $m2_fingers
  let on_m2 = on_m2 + abs(@n.xdut.xcore.{$finger}.nsg13_hv_pmos[ids])
end
let on_m3 = 0 * time
foreach finger $m3_fingers
  let on_m3 = on_m3 + abs(@n.xdut.xcore.{$finger}.nsg13_hv_pmos[ids])
end
let on_m4 = 0 * time
foreach finger $m4_fingers
  let on_m4 = on_m4 + abs(@n.xdut.xcore.{$finger}.nsg13_hv_pmos[ids])
end
let fwd_m1 = on_m1 * ((v(vdd) gt v(xdut.xcore.n1)) - (v(vdd) lt v(xdut.xcore.n1)))
let fwd_m2 = on_m2 * ((v(xdut.xcore.n1) gt v(xdut.xcore.n2)) - (v(xdut.xcore.n1) lt v(xdut.xcore.n2)))
let fwd_m3 = on_m3 * ((v(xdut.xcore.n2) gt v(xdut.xcore.n3)) - (v(xdut.xcore.n2) lt v(xdut.xcore.n3)))
let fwd_m4 = on_m4 * ((v(xdut.xcore.n3) gt v(vout)) - (v(xdut.xcore.n3) lt v(vout)))
* Each pull-up carries current from vdd to its plate, and the current on a
* line out of the generator is its drive.
let up1 = 0 * time
foreach finger $up1_fingers
  let up1 = up1 + abs(@n.xdut.xcore.{$finger}.nsg13_lv_pmos[ids])
end
let up2 = 0 * time
foreach finger $up2_fingers
  let up2 = up2 + abs(@n.xdut.xcore.{$finger}.nsg13_lv_pmos[ids])
end
let up3 = 0 * time
foreach finger $up3_fingers
  let up3 = up3 + abs(@n.xdut.xcore.{$finger}.nsg13_lv_pmos[ids])
end
let up1 = up1 * ((v(vdd) gt v(xdut.xcore.plate1)) - (v(vdd) lt v(xdut.xcore.plate1)))
let up2 = up2 * ((v(vdd) gt v(xdut.xcore.plate2)) - (v(vdd) lt v(xdut.xcore.plate2)))
let up3 = up3 * ((v(vdd) gt v(xdut.xcore.plate3)) - (v(vdd) lt v(xdut.xcore.plate3)))
foreach line switch_a switch_a_n switch_b switch_b_n plate_a plate_b
  let line_{$line} = i(v.xdut.v{$line})
end
write fast.raw v(vout) v(vdd) i_out i_supply i_core i_generator fwd_m1 fwd_m2 fwd_m3 fwd_m4 up1 up2 up3
+ line_switch_a line_switch_a_n line_switch_b line_switch_b_n line_plate_a line_plate_b
+ v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3)
+ v(xdut.xcore.plate1) v(xdut.xcore.plate2) v(xdut.xcore.plate3)
+ v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g4_n)
+ v(xdut.xcore.pull_up2) v(xdut.xcore.pull_up2_n) v(xdut.xcore.pull_up3) v(xdut.xcore.pull_up3_n)
+ v(xdut.xcore.pull_down2) v(xdut.xcore.pull_down2_n) v(xdut.xcore.pull_down3) v(xdut.xcore.pull_down3_n)

* FIGURES
let first_end = window_start + period
let last_start = run_end - period
* Ripple is taken over the last period alone, so the drift stays out of it.
meas tran ripple pp v(vout) from=$&last_start to=$&run_end
meas tran first_mean avg v(vout) from=$&window_start to=$&first_end
meas tran last_mean avg v(vout) from=$&last_start to=$&run_end
let ripple_mv = 1000 * ripple
let drift_mv = 1000 * (last_mean - first_mean)
print ripple_mv drift_mv
* The mean is measured last, because its vector takes the node's name.
meas tran vout avg v(vout) from=$&window_start to=$&run_end

rusage time
.endc
.end
