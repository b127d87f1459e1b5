Kohva nonoverlap generator, switch and plate phase timing

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/netlist/nonoverlap.spice
* ngspice runs at 27 C unless told otherwise

* CONDITIONS
* slow_range=1 runs the 1 MHz clock with long_dead high. stop_test=1 drops run in the
* middle of phase A of cycle 10, as an asynchronous enable would, and raises it again just
* after the clk rising edge of cycle 14. range_test=1 runs the 1 MHz clock and moves
* long_dead just after the clk rising edges of cycles 2 (to low) and 4 (back to high).
* runt_case sweeps one input over runt_count cycles from cycle 2, a runt_step longer in
* each: 1 shortens clk high to clk_short, 2 shortens clk low to clk_short, and 3 drops
* run just after each clk rising edge and raises it again run_lead before clk falls.
.param vdd=1.2
.param slow_range=0
.param stop_test=0
.param range_test=0
.param runt_case=0
.param clk_short=7n
.param run_lead=1n
.param runt_step=0.3n
.param runt_count=20
.param slow_clock={max(slow_range, range_test)}
.param period={slow_clock ? 1000n : 50n}
.param cycles={stop_test ? 18 : runt_case ? runt_count + 4 : 6}
.param measure_cycle={stop_test ? 16 : runt_case ? runt_count + 2 : 4}
.param step={slow_clock ? 200p : 25p}
.param edge=0.2n
.param run_delay=0.4n
.param stop_time={10.25*period}
.param restart_time={14*period+run_delay}
.param c_line=1.5p
.param c_plate_a=0.3p
.param c_plate_b=0.15p

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvdd_bench vdd_bench 0 {vdd}

* INPUTS THROUGH KIT INVERTERS
* Each source is the complement of its input, so clk rises at every whole period and
* run and long_dead move one inverter delay after their source edges.
* In a runt sweep, high_time gives each cycle's clk high time and run_gap the time
* for which run is low in it.
.if (runt_case == 0)
Vclk clk_source 0 pulse({vdd} 0 {period} {edge} {edge} {period/2-edge} {period})
Vrun run_source 0 pwl(0 {vdd} {period+run_delay} {vdd} {period+run_delay+edge} 0
+ {stop_time} 0 {stop_time+edge} {vdd*stop_test}
+ {restart_time} {vdd*stop_test} {restart_time+edge} 0)
.else
.param high_sign={runt_case == 1 ? 1 : (runt_case == 2 ? -1 : 0)}
.param run_sweep={runt_case == 3 ? 1 : 0}
.func sweep_index() {floor(time/period) - 2}
.func in_sweep() {(sweep_index() >= 0) * (sweep_index() < runt_count)}
.func swept() {clk_short + sweep_index()*runt_step}
.func high_time() {period/2 + in_sweep()*high_sign*(swept() - period/2)}
.func cycle_time() {time - floor(time/period)*period}
.func ramp(x) {min(max(x/edge + 0.5, 0), 1)}
Bclk clk_source 0 V = (time < period) ? vdd : (vdd - vdd*ramp(cycle_time() - edge/2)*ramp(high_time() + edge/2 - cycle_time()))
.func run_gap() {in_sweep()*run_sweep*(period/2 - run_lead - sweep_index()*runt_step - run_delay)}
.func run_start() {1 - ramp(cycle_time() - run_delay - edge/2)}
.func run_stop() {(run_gap() > 0)*ramp(cycle_time() - run_delay)*ramp(run_delay + run_gap() - cycle_time())}
.func run_low() {(time < period) + (time >= period)*(time < 2*period)*run_start() + (time >= 2*period)*run_stop()}
Brun run_source 0 V = vdd*run_low()
.endif
Xclk_buffer clk clk_source vdd_bench 0 sg13g2_inv_1
Xrun_buffer run run_source vdd_bench 0 sg13g2_inv_1

Vlong_dead long_dead_source 0 pwl(0 {vdd*(1-slow_clock)}
+ {2*period+run_delay} {vdd*(1-slow_clock)} {2*period+run_delay+edge} {vdd*(1-slow_range)}
+ {4*period+run_delay} {vdd*(1-slow_range)} {4*period+run_delay+edge} {vdd*(1-slow_clock)})
Xlong_dead_buffer long_dead long_dead_source vdd_bench 0 sg13g2_inv_1

* DEVICE UNDER TEST
Xdut clk run long_dead switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd 0 nonoverlap

* LOADS
* Coupling capacitors of the level shifters on each switch line, plate buffer inputs on
* the plate lines (two on plate_a, one on plate_b).
Cswitch_a switch_a 0 {c_line}
Cswitch_a_n switch_a_n 0 {c_line}
Cswitch_b switch_b 0 {c_line}
Cswitch_b_n switch_b_n 0 {c_line}
Cplate_a plate_a 0 {c_plate_a}
Cplate_b plate_b 0 {c_plate_b}

.csparam supply={vdd}
.csparam period={period}
.csparam cycles={cycles}
.csparam measure_cycle={measure_cycle}
.csparam step={step}
.csparam stop_test={stop_test}
.csparam runt_case={runt_case}
.csparam runt_count={runt_count}
.csparam stop_time={stop_time}
.csparam restart_time={restart_time}
.csparam load_cap={4*c_line+c_plate_a+c_plate_b}

.options method=gear reltol=1e-4

.control
save v(clk) v(run) v(switch_a) v(switch_a_n) v(switch_b) v(switch_b_n) v(plate_a) v(plate_b) i(Vvdd)
let stop = cycles * period
tran $&step $&stop

let middle = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* ONE STEADY CYCLE
* Phase A of the measured cycle, the gap to phase B, phase B and the gap to the next phase A.
let t_cycle = measure_cycle * period
let t_second = t_cycle + 0.75 * period
meas tran a_on when v(switch_a)=$&middle rise=1 td=$&t_cycle
meas tran a_off when v(switch_a)=$&middle fall=1 td=$&t_cycle
meas tran b_on when v(switch_b)=$&middle rise=1 td=$&a_off
meas tran b_off when v(switch_b)=$&middle fall=1 td=$&b_on
meas tran a_next when v(switch_a)=$&middle rise=1 td=$&b_off
let gap_ab_ns = (b_on - a_off) * 1e9
let gap_ba_ns = (a_next - b_off) * 1e9
let phase_a_ns = (a_off - a_on) * 1e9
let phase_b_ns = (b_off - b_on) * 1e9
print gap_ab_ns gap_ba_ns phase_a_ns phase_b_ns

* PLATE EDGES INSIDE THE GAPS
meas tran plate_a_fall when v(plate_a)=$&middle fall=1 td=$&a_on
meas tran plate_b_rise when v(plate_b)=$&middle rise=1 td=$&a_on
meas tran plate_b_fall when v(plate_b)=$&middle fall=1 td=$&b_on
meas tran plate_a_rise when v(plate_a)=$&middle rise=1 td=$&b_on
let plate_lead_ab_ns = (min(plate_a_fall, plate_b_rise) - a_off) * 1e9
let plate_lag_ab_ns = (b_on - max(plate_a_fall, plate_b_rise)) * 1e9
let plate_lead_ba_ns = (min(plate_b_fall, plate_a_rise) - b_off) * 1e9
let plate_lag_ba_ns = (a_next - max(plate_b_fall, plate_a_rise)) * 1e9
let plate_lead_ns = min(plate_lead_ab_ns, plate_lead_ba_ns)
let plate_lag_ns = min(plate_lag_ab_ns, plate_lag_ba_ns)
let plate_split_ns = max(abs(plate_a_fall - plate_b_rise), abs(plate_b_fall - plate_a_rise)) * 1e9
print plate_lead_ab_ns plate_lag_ab_ns plate_lead_ba_ns plate_lag_ba_ns
print plate_lead_ns plate_lag_ns plate_split_ns

* SWITCH LINE FALL TIMES
meas tran fall_a trig v(switch_a) val=$&high fall=1 td=$&a_on targ v(switch_a) val=$&low fall=1 td=$&a_on
meas tran fall_a_n trig v(switch_a_n) val=$&high fall=1 td=$&t_cycle targ v(switch_a_n) val=$&low fall=1 td=$&t_cycle
meas tran fall_b trig v(switch_b) val=$&high fall=1 td=$&b_on targ v(switch_b) val=$&low fall=1 td=$&b_on
meas tran fall_b_n trig v(switch_b_n) val=$&high fall=1 td=$&a_off targ v(switch_b_n) val=$&low fall=1 td=$&a_off
let switch_fall_a_ns = fall_a * 1e9
let switch_fall_a_n_ns = fall_a_n * 1e9
let switch_fall_b_ns = fall_b * 1e9
let switch_fall_b_n_ns = fall_b_n * 1e9
let switch_fall_ns = max(max(fall_a, fall_a_n), max(fall_b, fall_b_n)) * 1e9
print switch_fall_a_ns switch_fall_a_n_ns switch_fall_b_ns switch_fall_b_n_ns switch_fall_ns

* COMPLEMENT SKEW
meas tran a_n_fall when v(switch_a_n)=$&middle fall=1 td=$&t_cycle
meas tran a_n_rise when v(switch_a_n)=$&middle rise=1 td=$&a_n_fall
meas tran b_n_fall when v(switch_b_n)=$&middle fall=1 td=$&a_off
meas tran b_n_rise when v(switch_b_n)=$&middle rise=1 td=$&b_n_fall
let skew_a_ps = max(abs(a_n_fall - a_on), abs(a_n_rise - a_off)) * 1e12
let skew_b_ps = max(abs(b_n_fall - b_on), abs(b_n_rise - b_off)) * 1e12
let skew_ps = max(skew_a_ps, skew_b_ps)
print skew_a_ps skew_b_ps skew_ps

* SUPPLY CURRENT
* The line and plate loads take their share as C V f, the rest is the generator's own.
let t_end = t_cycle + period
meas tran supply_avg avg i(Vvdd) from=$&t_cycle to=$&t_end
let supply_ua = -supply_avg * 1e6
let load_ua = load_cap * supply / period * 1e6
let own_supply_ua = supply_ua - load_ua
let own_pf = own_supply_ua * 1e-6 * period / supply * 1e12
print supply_ua load_ua own_supply_ua own_pf

* EVERY PHASE AND GAP
* Whole phases only: the stopped cycles 10 to 13 and the cycles of a runt sweep are
* left out. In each gap the lead runs from the switch phase falling to the first plate
* edge, the lag from the last plate edge to the next switch phase rising. The skew is the time by which the falling
* plate line crosses mid-rail after the rising one, negative when it leads.
let phase_min = period
let gap_min = period
let lead_min = period
let lag_min = period
let skew_max = -period
let k = 1
while k < cycles
  if ((stop_test = 0) | (k < 10) | (k > 13)) & ((runt_case = 0) | (k > runt_count + 1))
    let t_start = k * period
    meas tran up_a when v(switch_a)=$&middle rise=1 td=$&t_start
    meas tran down_a when v(switch_a)=$&middle fall=1 td=$&up_a
    let phase_min = min(phase_min, down_a - up_a)
    if k < cycles - 1
      meas tran up_b when v(switch_b)=$&middle rise=1 td=$&down_a
      meas tran down_b when v(switch_b)=$&middle fall=1 td=$&up_b
      meas tran up_next when v(switch_a)=$&middle rise=1 td=$&down_b
      let phase_min = min(phase_min, down_b - up_b)
      let gap_min = min(gap_min, min(up_b - down_a, up_next - down_b))

      meas tran edge_plate_a_fall when v(plate_a)=$&middle fall=1 td=$&down_a
      meas tran edge_plate_b_rise when v(plate_b)=$&middle rise=1 td=$&down_a
      meas tran edge_plate_b_fall when v(plate_b)=$&middle fall=1 td=$&down_b
      meas tran edge_plate_a_rise when v(plate_a)=$&middle rise=1 td=$&down_b
      let lead_ab = min(edge_plate_a_fall, edge_plate_b_rise) - down_a
      let lead_ba = min(edge_plate_b_fall, edge_plate_a_rise) - down_b
      let lag_ab = up_b - max(edge_plate_a_fall, edge_plate_b_rise)
      let lag_ba = up_next - max(edge_plate_b_fall, edge_plate_a_rise)
      let lead_min = min(lead_min, min(lead_ab, lead_ba))
      let lag_min = min(lag_min, min(lag_ab, lag_ba))
      let skew_ab = edge_plate_a_fall - edge_plate_b_rise
      let skew_ba = edge_plate_b_fall - edge_plate_a_rise
      let skew_max = max(skew_max, max(skew_ab, skew_ba))
    end
  end
  let k = k + 1
end
let min_phase_ns = phase_min * 1e9
let min_gap_ns = gap_min * 1e9
let min_plate_lead_ns = lead_min * 1e9
let min_plate_lag_ns = lag_min * 1e9
let max_plate_skew_ps = skew_max * 1e12
print min_phase_ns min_gap_ns min_plate_lead_ns min_plate_lag_ns max_plate_skew_ps

* RUNT PHASES
* Every pulse of a switch or plate line that ends while run is high, found by its
* crossings of the 10 % level. A pulse is its time above mid-rail, and zero if it never
* reaches mid-rail. It ends at its mid-rail fall, or at its 10 % fall if it never
* reaches mid-rail. The lead runs from each counted end of a switch pulse to the next
* mid-rail crossing of either plate line.
let shortest_switch = period
let shortest_plate = period
let shortest_lead = period
meas tran plate_a_last when v(plate_a)=$&middle cross=LAST
meas tran plate_b_last when v(plate_b)=$&middle cross=LAST
let plate_last = max(plate_a_last, plate_b_last)
let line_index = 0
foreach line switch_a switch_b plate_a plate_b
  let above = v($line) gt low
  let count = length(above)
  let change = above[1,count-1] - above[0,count-2]
  let pulses = floor(mean(change gt 0) * (count - 1) + 0.5)
  let ends = floor(mean(change lt 0) * (count - 1) + 0.5)
  let k = 1
  while k <= ends
    meas tran pulse_start when v($line)=$&low rise=$&k
    meas tran pulse_end when v($line)=$&low fall=1 td=$&pulse_start
    meas tran pulse_top max v($line) from=$&pulse_start to=$&pulse_end
    let width = 0
    let off = pulse_end
    if pulse_top > middle
      meas tran mid_up when v($line)=$&middle rise=1 td=$&pulse_start
      meas tran mid_down when v($line)=$&middle fall=1 td=$&mid_up
      let width = mid_down - mid_up
      let off = mid_down
    end
    meas tran run_at_end find v(run) at=$&off
    if run_at_end > middle
      if line_index > 1
        let shortest_plate = min(shortest_plate, width)
      else
        let shortest_switch = min(shortest_switch, width)
        if off < plate_last
          meas tran next_a when v(plate_a)=$&middle cross=1 td=$&off
          meas tran next_b when v(plate_b)=$&middle cross=1 td=$&off
          let shortest_lead = min(shortest_lead, min(next_a, next_b) - off)
        end
      end
    end
    let k = k + 1
  end
  let line_index = line_index + 1
end
let shortest_switch_ns = shortest_switch * 1e9
let shortest_plate_ns = shortest_plate * 1e9
let shortest_lead_ns = shortest_lead * 1e9
print shortest_switch_ns shortest_plate_ns shortest_lead_ns

* STOP AND RESTART
if stop_test = 1
  let t_before = stop_time - 1n
  meas tran run_fall when v(run)=$&middle fall=1 td=$&t_before
  meas tran stop_a when v(switch_a)=$&middle fall=1 td=$&t_before
  meas tran stop_a_n when v(switch_a_n)=$&middle rise=1 td=$&t_before
  meas tran stop_plate when v(plate_a)=$&middle fall=1 td=$&t_before
  let stop_switch_ns = (stop_a - run_fall) * 1e9
  let stop_skew_ps = abs(stop_a_n - stop_a) * 1e12
  let stop_plate_ns = (stop_plate - stop_a) * 1e9
  print stop_switch_ns stop_skew_ps stop_plate_ns

  let rest_from = 11 * period
  let rest_to = 14 * period
  meas tran rest_a max v(switch_a) from=$&rest_from to=$&rest_to
  meas tran rest_b max v(switch_b) from=$&rest_from to=$&rest_to
  meas tran rest_plate_a max v(plate_a) from=$&rest_from to=$&rest_to
  meas tran rest_plate_b max v(plate_b) from=$&rest_from to=$&rest_to
  meas tran rest_a_n min v(switch_a_n) from=$&rest_from to=$&rest_to
  meas tran rest_b_n min v(switch_b_n) from=$&rest_from to=$&rest_to
  let stopped_low_max_v = max(max(rest_a, rest_b), max(rest_plate_a, rest_plate_b))
  let stopped_high_min_v = min(rest_a_n, rest_b_n)
  print stopped_low_max_v stopped_high_min_v

  let t_restart = restart_time - 1n
  meas tran restart_run when v(run)=$&middle rise=1 td=$&t_restart
  meas tran restart_plate when v(plate_a)=$&middle rise=1 td=$&t_restart
  meas tran restart_on when v(switch_a)=$&middle rise=1 td=$&t_restart
  meas tran restart_off when v(switch_a)=$&middle fall=1 td=$&restart_on
  let restart_lead_ns = (restart_on - restart_plate) * 1e9
  let first_phase_ns = (restart_off - restart_on) * 1e9
  print restart_lead_ns first_phase_ns
end
.endc

.end
