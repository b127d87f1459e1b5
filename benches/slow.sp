Kohva slow range, 2 uA, converged start
* The logic is not simulated here: no control input moves, so run and
* long_dead are tied to vdd and fast to vss, the levels the logic holds in the
* slow range.

.include ../spice/pump_core.spice
.include ../spice/kohva.spice
.include state_slow.inc
.include pump_state.inc

* CONDITIONS
.param vdd=1.2
.param period=1000n
.param edge=0.2n
.param iload=2u
.param cload_settle=25p
.param cload_measured=100p
.param cload={cload_measured}
.param settle_periods=30
.param run_periods=8
.param window_periods=5
.csparam period={period}
.csparam cload_settle={cload_settle}
.csparam cload_measured={cload_measured}
.csparam settle_periods={settle_periods}
.csparam run_periods={run_periods}
.csparam window_periods={window_periods}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK THROUGH A KIT INVERTER
* The source falls at clock_delay and every whole period after it, so clk
* rises there.
.param clock_delay=0
vclock clock_source 0 pulse({vdd} 0 {clock_delay} {edge} {edge} {period/2-edge} {period})
xclock clk clock_source vdd_bench 0 sg13g2_inv_1

* DEVICE UNDER TEST
xdut vdd 0 clk vdd 0 vdd vout kohva_analog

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
* A 10 ns step limit serves here, because only the end state is used.
tran 1n $&settle_end 0 10n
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
* Every node of the IP is kept, because the stress figure looks at every
* terminal pair.
save all
let run_end = run_periods * period + quarter
let window_start = (run_periods - window_periods) * period + quarter
tran 1n $&run_end $&window_start

* The vectors made before tran stay with the first plot, so they are made again.
let quarter = period / 4
let run_end = run_periods * period + quarter
let window_start = (run_periods - window_periods) * period + quarter

* WAVEFORMS FOR THE POST SCRIPT
write slow.raw

* FIGURES
let first_end = window_start + period
let last_start = run_end - period
meas tran first_mean avg v(vout) from=$&window_start to=$&first_end
meas tran last_mean avg v(vout) from=$&last_start to=$&run_end
let drift_mv = 1000 * (last_mean - first_mean)
meas tran supply avg i(vsupply) from=$&window_start to=$&run_end
let supply_ua = -1e6 * supply
print drift_mv supply_ua
* The mean is measured last, because its vector takes the node's name.
meas tran vout avg v(vout) from=$&window_start to=$&run_end

rusage time
.endc
.end
