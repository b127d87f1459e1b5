Kohva M3 turn-off against the plate edges, generator to plates

* The generator clocked through a kit inverter drives its switch and plate lines
* with the core's cells on them: M3's whole turn-off path (the stage-3 hung and
* standing shifters, its gate control and M3 as the gate load, as in
* shifter3.sp), M1's gate control, the phase A shifters of M2 and M4 on their
* kick lines, and the three plate buffers on the plate lines. Each plate is
* loaded like one of the core's, by its flying capacitor to its stage node and
* its parasitic, and each stage node follows its plate through 50 ohm, so the
* rails step at the plate edges that the generator and buffers give at this
* corner and sample. The post script prints switch_off_margin_ns: from M3's
* Vsg falling below 0.3 V to each plate passing 10 % of its swing.
* signoff supplies the models and the generator; run alone, this deck is at tt.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_stdcell.spice
.include ../../build/netlist/nonoverlap.spice
.include ../../build/netlist/shifter_hung.spice
.include ../../build/netlist/shifter_hung_gate.spice
.include ../../build/netlist/shifter_standing.spice
.include ../../build/netlist/gate_control_iso.spice
.include ../../build/netlist/gate_control.spice
.include ../../build/netlist/plate_buffer.spice
.include ../state_fast.inc

* CONDITIONS
* Fast range, 50 uA. Levels at the end of phase B in units of vdd as in
* shifter3.sp and state_fast.inc: n1 filled to vdd, n2 and n3 together with M3
* on, vout above them. coupling and coupling3 are the shares of a plate step
* that reach n1, n2 and n3 (C3 is two MIMs in series).
.param vdd=1.2
.param period=50n
.param edge=0.2n
.param periods=4
.param window_periods=2
.param step=20p
.param coupling=0.96
.param coupling3=0.95
.param n3_end={3*vdd - 0.46*vdd}
.param n2_low={n3_end - coupling*vdd}
.param vout_level={3.19*vdd}
.param r_rail=50
.param c_flying=12p
.param c_plate=0.15p
* Wire on each switch line and M1's gate, as in shifter3.sp
.param c_line=0.17p
.param c_gate1=0.17p

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK THROUGH A KIT INVERTER
* As in fast.sp's measured pass, the clock rises a quarter period in, so the
* run starts in the middle of phase B, where no line moves, from the state of
* state_fast.inc.
.param clock_delay={period/4}
vclock clock_source 0 pulse({vdd} 0 {clock_delay} {edge} {edge} {period/2-edge} {period})
xclock clk clock_source vdd_bench 0 sg13g2_inv_1

* GENERATOR
* run high and long_dead low, as the logic holds them in the fast range
xgenerator clk vdd 0 switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd 0 nonoverlap
cswitch_a switch_a 0 {c_line}
cswitch_a_n switch_a_n 0 {c_line}
cswitch_b switch_b 0 {c_line}
cswitch_b_n switch_b_n 0 {c_line}

* PLATES
* plate_a drives plates 1 and 3, plate_b plate 2, as in pump_core.
xbuffer1 plate_a vdd plate1 vdd 0 plate_buffer
xbuffer2 plate_b vdd plate2 vdd 0 plate_buffer
xbuffer3 plate_a vdd plate3 vdd 0 plate_buffer
cflying1 plate1 n1 {c_flying}
cflying2 plate2 n2 {c_flying}
cflying3 plate3 n3 {c_flying}
cplate1 plate1 0 {c_plate}
cplate2 plate2 0 {c_plate}
cplate3 plate3 0 {c_plate}

* RAILS
* Each stage node is its phase B level plus its share of its plate, through
* 50 ohm: n1 rises from vdd with plate1, n2 falls from n3's level with plate2,
* n3 rises with plate3. n2 equals n3 in phase B, so M3 carries no transfer
* current while it is on.
vn1_base n1_base 0 {vdd}
en1 n1_source n1_base plate1 0 {coupling}
rn1 n1_source n1 {r_rail}
vn2_base n2_base 0 {n2_low}
en2 n2_source n2_base plate2 0 {coupling}
rn2 n2_source n2 {r_rail}
vn3_base n3_base 0 {n3_end}
en3 n3_source n3_base plate3 0 {coupling3}
rn3 n3_source n3 {r_rail}
vvout vout 0 {vout_level}

* M1 GATE CONTROL ON SWITCH_B
xgate1 switch_b switch_b g1 n1 0 gate_control
cgate1 g1 0 {c_gate1}

* PHASE A SHIFTERS ON THE SWITCH_A LINES
xhung2 switch_a switch_a_n pull_up2 pull_up2_n n2 0 shifter_hung
xstand2 switch_a switch_a_n pull_down2 pull_down2_n plate2 0 0 shifter_standing
xhung4 switch_a switch_a_n g4_n g4 vout 0 shifter_hung_gate

* M3'S TURN-OFF PATH, AS IN SHIFTER3.SP
xhung3 switch_b switch_b_n pull_up3 pull_up3_n n3 0 shifter_hung
xstand3 switch_b switch_b_n pull_down3 pull_down3_n n1 n1 0 shifter_standing
xgate3 pull_up3 pull_down3 g3 n3 n1 n1 0 gate_control_iso
xm3 n3 g3 n2 n3 sg13_hv_pmos w=24u l=0.45u ng=4

* DRAWN WIRING ON M3'S PATH
* The cells carry only their schematic estimates, so the wiring that the drawn
* core's extraction adds on these nets is put back here, rounded. Without it
* the hung latch node is kicked 0.1 V deeper and M3 turns off about 1 ns early.
cwire_pull_up3 pull_up3 0 20f
cwire_pull_up3_g pull_up3 g3 5f
cwire_pull_up3_n pull_up3_n 0 40f
cwire_pull_down3 pull_down3 0 30f
cwire_pull_down3_line pull_down3 switch_b 15f
cwire_g3 g3 n3 5f

* STATE IN THE MIDDLE OF PHASE B
* The fast range's levels from state_fast.inc, in units of vdd, for the latch
* nodes, the gates and the kick stack midpoints, which have no DC path.
.ic v(g1)={ic_g1} v(g3)={ic_g3} v(g4)={ic_g4} v(g4_n)={ic_g4_n}
+ v(pull_up2)={ic_pull_up2} v(pull_up2_n)={ic_pull_up2_n}
+ v(pull_down2)={ic_pull_down2} v(pull_down2_n)={ic_pull_down2_n}
+ v(pull_up3)={ic_pull_up3} v(pull_up3_n)={ic_pull_up3_n}
+ v(pull_down3)={ic_pull_down3} v(pull_down3_n)={ic_pull_down3_n}
+ v(xhung2.mid_p)={ic_xhung2_p} v(xhung2.mid_n)={ic_xhung2_n}
+ v(xhung3.mid_p)={ic_xhung3_p} v(xhung3.mid_n)={ic_xhung3_n}
+ v(xhung4.mid_p)={ic_xhung4_p} v(xhung4.mid_n)={ic_xhung4_n}

.csparam period={period}
.csparam periods={periods}
.csparam window_periods={window_periods}
.csparam step={step}

.options method=gear reltol=1e-4

.control
save v(pull_up3) v(pull_down3) v(g3) v(n1) v(n2) v(n3) v(plate1) v(plate2) v(plate3) v(switch_b)
let stop_time = periods * period
let window_start = (periods - window_periods) * period
tran $&step $&stop_time $&window_start 0.1n
write turnoff.raw v(pull_up3) v(pull_down3) v(g3) v(n1) v(n2) v(n3) v(plate1) v(plate2) v(plate3) v(switch_b)
rusage time
.endc

.end
