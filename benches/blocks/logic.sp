Kohva control logic, synchronisers and asynchronous clear

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/logic/kohva_ctrl.spice
.temp 27

* CONDITIONS
* en rises in cycle 1 and range_slow in cycle 4, each a quarter period after a clock
* edge. en falls in the middle of cycle 8, where the clock is high.
.param vdd=1.2
.param period=50n
.param edge=0.2n
.param en_rise={1.25*period}
.param range_rise={4.25*period}
.param en_fall={8.25*period}
.param stop={10*period}

* SUPPLIES
Vvdd vdd 0 {vdd}

* INPUTS THROUGH KIT INVERTERS
Vclk clk_source 0 pulse({vdd} 0 {period} {edge} {edge} {period/2-edge} {period})
Xclk clk clk_source vdd 0 sg13g2_inv_1
Ven en_source 0 pwl(0 {vdd} {en_rise} {vdd} {en_rise+edge} 0 {en_fall} 0 {en_fall+edge} {vdd})
Xen en en_source vdd 0 sg13g2_inv_1
Vrange range_source 0 pwl(0 {vdd} {range_rise} {vdd} {range_rise+edge} 0)
Xrange range_slow range_source vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
Xdut clk en range_slow run fast long_dead vdd 0 kohva_ctrl

* LOADS
* The generator's gate inputs and the plate buffer's segment enables
Crun run 0 10f
Cfast fast 0 50f
Clong_dead long_dead 0 10f

.csparam period={period}
.csparam en_rise={en_rise}
.csparam range_rise={range_rise}
.csparam en_fall={en_fall}
.csparam stop={stop}
.csparam vdd={vdd}

.options method=gear reltol=1e-4
.ic v(xdut.en_sync_0)=0 v(run)=0 v(xdut.range_sync_0)=0 v(long_dead)=0

.control
save v(clk) v(en) v(range_slow) v(run) v(fast) v(long_dead)
tran 20p $&stop
let middle = 0.5 * vdd

* SYNCHRONISER LATENCY
* Counted in rising clock edges from the input edge to the output edge.
meas tran run_rise when v(run)=$&middle rise=1
meas tran dead_rise when v(long_dead)=$&middle rise=1
meas tran fast_fall when v(fast)=$&middle fall=1
let run_cycles = floor((run_rise - en_rise) / period) + 1
let range_cycles = floor((dead_rise - range_rise) / period) + 1
let fast_skew_ps = abs(fast_fall - dead_rise) * 1e12
print run_cycles range_cycles fast_skew_ps

* ASYNCHRONOUS CLEAR
let t_before = en_fall - 1n
meas tran en_fall_at when v(en)=$&middle fall=1 td=$&t_before
meas tran run_fall when v(run)=$&middle fall=1 td=$&t_before
meas tran dead_fall when v(long_dead)=$&middle fall=1 td=$&t_before
let clear_run_ns = (run_fall - en_fall_at) * 1e9
let clear_dead_ns = (dead_fall - en_fall_at) * 1e9
print clear_run_ns clear_dead_ns
let logic_pass = 0
if run_cycles = 2
  if range_cycles = 2
    if clear_run_ns < 1
      if clear_dead_ns < 1
        let logic_pass = 1
      end
    end
  end
end
print logic_pass
.endc
.end
