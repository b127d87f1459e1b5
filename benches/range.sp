Kohva range change both ways, load stepped between 50 uA and 2 uA
* The control logic runs here, with the analog top beside it as kohva
* instantiates it, so that the pump state reaches the same node names as in
* the steady-state decks. The order follows the pin table: to standby the load
* drops, the clock slows to 1 MHz, then range_slow rises. To return
* range_slow falls, three slow cycles pass, the clock speeds up to 20 MHz,
* then the load rises.

.include ../spice/pump_core.spice
.include ../spice/kohva.spice
.include ../build/logic/kohva_ctrl.spice
.include state_fast.inc
.include pump_state.inc

* CONDITIONS
.param vdd=1.2
.param edge=0.2n
.param fast_period=50n
.param slow_period=1000n
.param en_time=60n
.param load_down=1u
.param clock_down=1.25u
.param range_up=1.5u
.param range_down=4.5u
.param clock_up=8u
.param load_up=8.25u
.param stop_time=9.5u
.param iload_fast=50u
.param iload_slow=2u
.param cload=100p
.csparam stop_time={stop_time}
.csparam clock_down={clock_down}
.csparam range_down={range_down}
.csparam fast_period={fast_period}
.csparam slow_period={slow_period}
.csparam load_down={load_down}
.csparam clock_up={clock_up}
.csparam load_up={load_up}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* Both sources are inverted clocks. The select moves 10 ns before the new
* clock's first rising edge, while both sources are high, so no runt pulse
* reaches clk. clock_up lies in a low half of the slow clock.
vfast fast_source 0 pulse({vdd} 0 0 {edge} {edge} {fast_period/2-edge} {fast_period})
vslow slow_source 0 pulse({vdd} 0 {clock_down} {edge} {edge} {slow_period/2-edge} {slow_period})
vselect select_source 0 pwl(0 {vdd} {clock_down-10n} {vdd} {clock_down-10n+edge} 0
+ {clock_up-10n} 0 {clock_up-10n+edge} {vdd})
xselect select select_source vdd_bench 0 sg13g2_inv_1
xmux clock_source fast_source slow_source select vdd_bench 0 sg13g2_mux2_1
xclock clk clock_source vdd_bench 0 sg13g2_inv_1

* CONTROLS THROUGH KIT INVERTERS
ven enable_source 0 pwl(0 {vdd} {en_time} {vdd} {en_time+edge} 0)
xenable en enable_source vdd_bench 0 sg13g2_inv_1
vrange range_source 0 pwl(0 {vdd} {range_up} {vdd} {range_up+edge} 0
+ {range_down} 0 {range_down+edge} {vdd})
xrange range_slow range_source vdd_bench 0 sg13g2_inv_1

* DEVICE UNDER TEST
xcontrol clk en range_slow run fast long_dead vdd 0 kohva_ctrl
xdut vdd 0 clk run fast long_dead vout kohva_analog

* LOAD
vsense vout load 0
cload load 0 {cload}
bload load 0 i={(time < load_down || time > load_up ? iload_fast : iload_slow)*tanh(v(load)/0.1)}

.control
save v(vout) v(run) v(long_dead) v(clk)
tran 1n $&stop_time 0 2n
rusage time

* FIGURES
let fast_from = load_down - fast_period
meas tran fast_before avg v(vout) from=$&fast_from to=$&load_down
let slow_from = range_down - slow_period
let fast_from = stop_time - fast_period
meas tran slow_end avg v(vout) from=$&slow_from to=$&range_down
meas tran fast_after avg v(vout) from=$&fast_from to=$&stop_time
meas tran vout_min min v(vout) from=$&load_down to=$&stop_time
print fast_before slow_end fast_after
let vout_min_v = vout_min
print vout_min_v
.endc
.end
