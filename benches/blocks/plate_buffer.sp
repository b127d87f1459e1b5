plate_buffer bench: plate edges, delay, supply current, output resistance

* fast_range=1: 20 MHz with all segments; fast_range=0: 1 MHz with segment 0 alone
* floating_top=1 lets the stage node float, as it does while every transfer switch
* is off in the gap, so the plate drives little more than the top plate's parasitic.
.param vdd=1.2
.param fast_range=1
.param floating_top=0
.param period={fast_range > 0.5 ? 50n : 1000n}
.param start=2n
.param edge=0.2n
.param force=1m

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/netlist/plate_buffer.spice
.temp 27

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}
vfast fast 0 {vdd * fast_range}

* INPUT PHASE
vclock clock 0 dc 0 pulse(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
xinverter_small clock_n clock logic 0 sg13g2_inv_1
xinverter_large drive clock_n logic 0 sg13g2_inv_4
vinput drive in 0

xbuffer in fast plate vdd 0 plate_buffer

* FLYING CAPACITOR LOAD
* 89.4 um square gives 12.0 pF at cap_typ. The stage node stands still during a
* plate edge, or floats on its 0.6 pF parasitic and returns to 2 vdd between edges.
vplate plate load 0
xflying stage load cap_cmim w=89.4u l=89.4u
vstage stage_source 0 {2 * vdd}
rstage stage_source stage {floating_top ? 100k : 1m}
ctop stage 0 {floating_top ? 0.6p : 1f}
xbottom load 0 cparasitic c=0.6p
iforce 0 load dc 0

.csparam supply={vdd}
.csparam period={period}
.csparam start={start}
.csparam force={force}

.options method=gear reltol=1e-4

.control
save v(in) v(plate) i(vsupply) i(vinput) i(vplate)
+ v(xbuffer.gate_p_group) v(xbuffer.gate_n_group) v(xbuffer.gate_p0) v(xbuffer.gate_n0)
let stop_time = start + 2.6 * period
tran 10p $&stop_time

* EDGES AND DELAY
let low = 0.1 * supply
let high = 0.9 * supply
let middle = 0.5 * supply
meas tran rise_time trig v(plate) val=$&low rise=2 targ v(plate) val=$&high rise=2
meas tran fall_time trig v(plate) val=$&high fall=2 targ v(plate) val=$&low fall=2
meas tran delay_rise trig v(in) val=$&middle rise=2 targ v(plate) val=$&middle rise=2
meas tran delay_fall trig v(in) val=$&middle fall=2 targ v(plate) val=$&middle fall=2

* CHARGE PER CYCLE
* The load's share is the charge that enters the plate while it rises; the rest is the buffer's own.
let cycle_start = start + period
let cycle_middle = cycle_start + period / 2
let cycle_end = cycle_start + period
meas tran supply_charge integ i(vsupply) from=$&cycle_start to=$&cycle_end
meas tran load_charge integ i(vplate) from=$&cycle_start to=$&cycle_middle
meas tran input_charge integ i(vinput) from=$&cycle_start to=$&cycle_middle

let rise_ns = rise_time * 1e9
let fall_ns = fall_time * 1e9
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
let supply_ua = -supply_charge / period * 1e6
let own_pf = (-supply_charge - load_charge) / supply * 1e12
let input_ff = input_charge / supply * 1e15
print rise_ns fall_ns delay_rise_ns delay_fall_ns
print supply_ua own_pf input_ff

* GATES BEYOND THE RAILS
* How far each output gate is pushed past its rail by the plate edges of one cycle.
meas tran gate_p_group_max max v(xbuffer.gate_p_group) from=$&cycle_start to=$&cycle_end
meas tran gate_n_group_min min v(xbuffer.gate_n_group) from=$&cycle_start to=$&cycle_end
meas tran gate_p0_max max v(xbuffer.gate_p0) from=$&cycle_start to=$&cycle_end
meas tran gate_n0_min min v(xbuffer.gate_n0) from=$&cycle_start to=$&cycle_end
let group_lift_mv = 1000 * (gate_p_group_max - supply)
let group_dip_mv = -1000 * gate_n_group_min
let segment_lift_mv = 1000 * (gate_p0_max - supply)
let segment_dip_mv = -1000 * gate_n0_min
print group_lift_mv group_dip_mv segment_lift_mv segment_dip_mv

* OUTPUT RESISTANCE
alter iforce dc = $&force
dc vclock 0 $&supply $&supply
let ron_down_ohm = v(plate)[0] / force
let ron_up_ohm = (v(plate)[1] - supply) / force
let ron_ohm = ron_down_ohm
if ron_up_ohm > ron_down_ohm
  let ron_ohm = ron_up_ohm
end
print ron_ohm ron_up_ohm ron_down_ohm
.endc

.end
