Kohva M2 gate driver, half-latch flip and plate-edge hold

* CORNER
* case=1 is the slow range at ff_hot: mos_ff, cap_wcs, dio_ff, 1.32 V, 85 C, 2 uA of droop.
* case=2 is the fast range at ss_cold: mos_ss, cap_bcs, dio_ss, 1.08 V, -20 C, 50 uA of droop.
* case=0 is the fast range at tt: mos_tt, cap_typ, dio_tt, 1.2 V, 27 C, 50 uA of droop.
* The .lib sections below must match the case.
.param case=2
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ss
.include sg13g2_stdcell.spice
.include ../../build/netlist/shifter_hung.spice
.include ../../build/netlist/shifter_standing.spice
.include ../../build/netlist/gate_control_iso.spice

* CONDITIONS
* load_share scales the stage droop, 0 for a rail with its load switched off.
.param fast_range={case != 1}
.param vdd={case == 1 ? 1.32 : case == 2 ? 1.08 : 1.2}
.param temp_c={case == 1 ? 85 : case == 2 ? -20 : 27}
.param load_share=1
.param droop={load_share * (case == 1 ? 0.17 : case == 2 ? 0.22 : 0.21)}
.param period={fast_range ? 50n : 1000n}
.param gap={fast_range ? 5n : 20n}
.param cycles={fast_range ? 10 : 3}
.param step={fast_range ? 10p : 50p}
.param edge=0.2n
.param line_delay={case == 1 ? 0.33n : case == 2 ? 0.66n : 0.45n}
.param on_time={period/2 - gap}
.param flip_limit={0.1*on_time}

* PLATE EDGE
* plate_delay runs from switch_a falling at half swing to the plate starting to move:
* the generator's plate lead and the buffer's delay at this corner, less half the edge,
* rounded down (3.21 + 0.66 ns at ss_cold, 2.50 + 0.44 ns at tt, 9 ns in the slow range).
* The top plates float in the gap, so the edge itself is short. M2 must be off
* plate_margin before the plate moves.
.param plate_delay={fast_range ? (case == 2 ? 3.6n : 2.8n) : 8n}
.param plate_rise=0.3n
.param plate_margin=0.3n
.param switch_start={gap - plate_delay - plate_rise}
.param turnoff_limit={plate_delay - plate_margin}
.options temp={temp_c}

* RAIL LEVELS
* n2 at the end of phase B, then its level after each plate edge: it falls by
* one droop in phase B feeding n3 and rises by one droop in phase A from n1.
* C2 steps n2 by its coupling ratio, plate2 moves by a full vdd.
.param coupling=0.96
.param n2_end={fast_range ? 3*vdd - 0.46*vdd*load_share : 3*vdd - 2*droop}
.param n2_top={n2_end + droop}
.param n2_low={n2_end - coupling*vdd}
.param n2_high={n2_low + droop}
.param r_rail=50

* LINE LOADS
* Kick stacks of the M4 shifter and the wire on each switch line.
.param c_line=1p

* SUPPLIES
vbench vdd_bench 0 {vdd}
vsupply vdd 0 {vdd}

* SWITCH PHASES THROUGH KIT INVERTERS
* Time zero is the end of the plate edge from phase B to phase A; the switch
* phase rises at the end of that gap and falls half a period later. Each source
* leads by line_delay, the delay of its two inverters into the line load.
vswitch switch_source 0 pulse(0 {vdd} {switch_start - edge/2 - line_delay} {edge} {edge} {on_time - edge} {period})
xswitch_buffer switch_drive switch_source vdd_bench 0 sg13g2_inv_2
xswitch_driver switch_a switch_drive vdd_bench 0 sg13g2_inv_8
cswitch switch_a 0 {c_line}

vswitch_n switch_n_source 0 pulse({vdd} 0 {switch_start - edge/2 - line_delay} {edge} {edge} {on_time - edge} {period})
xswitch_n_buffer switch_n_drive switch_n_source vdd_bench 0 sg13g2_inv_2
xswitch_n_driver switch_a_n switch_n_drive vdd_bench 0 sg13g2_inv_8
cswitch_n switch_a_n 0 {c_line}

* RAILS
* n1 follows n2 in phase A, so M2 carries no transfer current, and sits
* two steps below it in phase B.
vplate2 plate2_source 0 pwl(0 0 {period/2 - plate_rise} 0 {period/2} {vdd}
+ {period - plate_rise} {vdd} {period} 0) r=0
rplate2 plate2_source plate2 {r_rail}

vn2 n2_source 0 pwl(0 {n2_low} {period/2 - plate_rise} {n2_high} {period/2} {n2_top}
+ {period - plate_rise} {n2_end} {period} {n2_low}) r=0
rn2 n2_source n2 {r_rail}

vn1 n1_source 0 pwl(0 {n2_low} {period/2 - plate_rise} {n2_high} {period/2} {n2_top - 2*coupling*vdd}
+ {period - plate_rise} {n2_end - 2*coupling*vdd} {period} {n2_low}) r=0
rn1 n1_source n1 {r_rail}

* DEVICE UNDER TEST
xhung2 switch_a switch_a_n pull_up2 pull_up2_n n2 0 shifter_hung
xstand2 switch_a switch_a_n pull_down2 pull_down2_n plate2 0 0 shifter_standing
xgate2 pull_up2 pull_down2 g2 n2 plate2 vdd 0 gate_control_iso

* M2 AS GATE LOAD
xm2 n2 g2 n1 n2 sg13_hv_pmos w=24u l=0.45u ng=4

* OFF STATE AT TIME ZERO
* Each low latch node starts one kick of 0.95 vdd from its rail, and each kick
* stack midpoint at its charge-neutral split of out and kick: two equal MIMs
* (1.7 pF on out_p, 0.6 pF on out_n) with 15 fF on each midpoint.
.param kick=0.95
.param split={1.73/(3.46 + 0.015)}
.ic v(g2)={n2_low} v(pull_up2_n)={n2_low} v(pull_up2)={n2_low - kick*vdd}
+ v(xhung2.mid_p)={split*(n2_low - kick*vdd)} v(xhung2.mid_n)={split*(n2_low + vdd)}
+ v(pull_down2)=0 v(pull_down2_n)={kick*vdd}

.csparam supply={vdd}
.csparam period={period}
.csparam gap={gap}
.csparam plate_delay={plate_delay}
.csparam on_time={on_time}
.csparam switch_start={switch_start}
.csparam cycles={cycles}
.csparam step={step}
.csparam turnoff_limit={turnoff_limit}
.csparam flip_limit={flip_limit}

.options method=gear reltol=1e-4

.control
save v(switch_a) v(g2) v(n2) v(plate2) v(pull_up2) v(pull_up2_n) v(pull_down2) v(pull_down2_n) v(xgate2.stack)
let rise_last = switch_start + cycles * period
let fall_last = rise_last - period + on_time
let stop_time = rise_last + on_time + gap/2
tran $&step $&stop_time

* MEASURED CYCLE
* Turn-off at fall_last, hold from the plate edge after it to the next rise of
* switch_a, flip at rise_last, on state up to the next fall. Each line edge is
* searched from a quarter gap before its source edge.
let edge_ab_start = fall_last + plate_delay
let phase_b_start = fall_last + gap
let phase_b_end = rise_last - gap
let low = 0.1 * supply
let middle = 0.5 * supply
let high = 0.9 * supply
let turnoff_from = fall_last - gap/4
let flip_from = rise_last - gap/4
let next_fall_from = rise_last + on_time - gap/4
meas tran line_fall when v(switch_a)=$&middle td=$&turnoff_from fall=1
meas tran line_rise when v(switch_a)=$&middle td=$&flip_from rise=1
meas tran kick_start when v(switch_a)=$&low td=$&flip_from rise=1
meas tran kick_end when v(switch_a)=$&high td=$&next_fall_from fall=1
let fall_late_ns = (line_fall - fall_last) * 1e9
let rise_late_ns = (line_rise - rise_last) * 1e9
print fall_late_ns rise_late_ns

* LEVELS FROM EACH RAIL
let span = v(n2) - v(plate2)
let off_margin = v(n2) - v(g2) - 0.1*span
let on_margin = v(g2) - v(plate2) - 0.1*span
let g2_hold = v(g2) - v(n2)
let hung_state = v(pull_up2) - v(pull_up2_n)
let stand_state = v(pull_down2) - v(pull_down2_n)
let hung_p = v(pull_up2) - v(n2)
let hung_n = v(pull_up2_n) - v(n2)
let stand_p = v(pull_down2) - v(plate2)
let stand_n = v(pull_down2_n) - v(plate2)

* TURN-OFF AND FLIP
* Both run from switch_a at half swing to g2 within 10% of the n2 to plate2
* span from its end level.
let turnoff_time = -1
let flip_time = -1
meas tran turnoff_time trig v(switch_a) val=$&middle td=$&turnoff_from fall=1 targ off_margin val=0 td=$&turnoff_from fall=1
meas tran flip_time trig v(switch_a) val=$&middle td=$&flip_from rise=1 targ on_margin val=0 td=$&flip_from fall=1
let turnoff_ns = turnoff_time * 1e9
let flip_ns = flip_time * 1e9
let turnoff_pass = (turnoff_time gt 0) and (turnoff_time lt turnoff_limit)
let flip_pass = (flip_time gt 0) and (flip_time lt flip_limit)
print turnoff_ns flip_ns turnoff_pass flip_pass

* M2 HOLD
meas tran hold_ab min g2_hold from=$&edge_ab_start to=$&phase_b_start
meas tran hold_b min g2_hold from=$&phase_b_start to=$&phase_b_end
meas tran hold_ba min g2_hold from=$&phase_b_end to=$&kick_start
let hold_ab_vdd = hold_ab / supply
let hold_b_vdd = hold_b / supply
let hold_ba_vdd = hold_ba / supply
let hold_pass = (hold_ab_vdd gt -0.1) and (hold_b_vdd gt -0.1) and (hold_ba_vdd gt -0.1)
print hold_ab_vdd hold_b_vdd hold_ba_vdd hold_pass

* LATCH STATES
* A state is out_p less out_n: negative while off, positive while on. A gate
* figure is each pull gate from its own rail while M2 is off.
let on_start = line_rise + flip_time
meas tran hung_off_worst max hung_state from=$&edge_ab_start to=$&kick_start
meas tran stand_off_worst max stand_state from=$&edge_ab_start to=$&kick_start
meas tran hung_on_worst min hung_state from=$&on_start to=$&kick_end
meas tran stand_on_worst min stand_state from=$&on_start to=$&kick_end
meas tran pull_up_off_v max hung_p from=$&edge_ab_start to=$&kick_start
meas tran pull_down_off_v max stand_p from=$&edge_ab_start to=$&kick_start
let hung_off_vdd = hung_off_worst / supply
let stand_off_vdd = stand_off_worst / supply
let hung_on_vdd = hung_on_worst / supply
let stand_on_vdd = stand_on_worst / supply
let latch_pass = (hung_off_vdd lt -0.1) and (stand_off_vdd lt -0.1) and (hung_on_vdd gt 0.1) and (stand_on_vdd gt 0.1)
print hung_off_vdd stand_off_vdd hung_on_vdd stand_on_vdd pull_up_off_v pull_down_off_v latch_pass

* LATCH NODE EXCURSIONS
* Volts from each latch's own rail over the last period: above n2 forward-biases
* a PMOS drain junction.
let cycle_start = rise_last - period
meas tran hung_p_max max hung_p from=$&cycle_start to=$&stop_time
meas tran hung_n_max max hung_n from=$&cycle_start to=$&stop_time
meas tran hung_p_min min hung_p from=$&cycle_start to=$&stop_time
meas tran hung_n_min min hung_n from=$&cycle_start to=$&stop_time
meas tran stand_p_min min stand_p from=$&cycle_start to=$&stop_time
meas tran stand_n_min min stand_n from=$&cycle_start to=$&stop_time
meas tran stand_p_max max stand_p from=$&cycle_start to=$&stop_time
meas tran stand_n_max max stand_n from=$&cycle_start to=$&stop_time
let hung_above_v = hung_p_max
if hung_n_max > hung_p_max
  let hung_above_v = hung_n_max
end
let hung_below_v = hung_p_min
if hung_n_min < hung_p_min
  let hung_below_v = hung_n_min
end
let stand_below_v = stand_p_min
if stand_n_min < stand_p_min
  let stand_below_v = stand_n_min
end
let stand_above_v = stand_p_max
if stand_n_max > stand_p_max
  let stand_above_v = stand_n_max
end
print hung_above_v hung_below_v stand_below_v stand_above_v

* Lowest standing node from the standing latch's body, vss here: below it an
* NMOS drain junction conducts.
meas tran stand_body_p min v(pull_down2) from=$&cycle_start to=$&stop_time
meas tran stand_body_n min v(pull_down2_n) from=$&cycle_start to=$&stop_time
let stand_body_v = stand_body_p
if stand_body_n < stand_body_p
  let stand_body_v = stand_body_n
end
print stand_body_v

* PULL-DOWN STACK STRESS
* Largest pair voltage of the two stacked NMOS over the last period, and the
* span from the gate line to the lower gate that a single NMOS would take.
let upper_ds = abs(v(g2) - v(xgate2.stack))
let upper_dg = abs(v(g2) - v(pull_up2))
let upper_db = abs(v(g2) - v(plate2))
let lower_dg = abs(v(xgate2.stack) - v(pull_down2))
let span_dg = v(g2) - v(pull_down2)
meas tran upper_ds_max max upper_ds from=$&cycle_start to=$&stop_time
meas tran upper_dg_max max upper_dg from=$&cycle_start to=$&stop_time
meas tran upper_db_max max upper_db from=$&cycle_start to=$&stop_time
meas tran lower_dg_max max lower_dg from=$&cycle_start to=$&stop_time
meas tran gate_span_v max span_dg from=$&cycle_start to=$&stop_time
let stack_stress_v = max(max(upper_ds_max, upper_dg_max), max(upper_db_max, lower_dg_max))
print stack_stress_v gate_span_v

let shifter_pass = turnoff_pass and flip_pass and hold_pass and latch_pass
print shifter_pass
.endc

.end
