* CONDITIONS
* vdd comes with the corner.
.param period=50n
.param edge=0.2n
.param iload=50u
.param cload=25p
.param clock_delay=0
.csparam period={period}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK THROUGH A KIT INVERTER
vclock clock_source 0 pulse({vdd} 0 {clock_delay} {edge} {edge} {period/2-edge} {period})
xclock clk clock_source vdd_bench 0 sg13g2_inv_1

* DEVICE UNDER TEST
* The analog part as kohva_analog connects it, in the fast range.
.subckt fast_analog vdd vss clk vout
xgenerator clk vdd vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd vss nonoverlap
xcore vdd vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd vout pump_core
.ends fast_analog
xdut vdd 0 clk vout fast_analog

* LOAD
cload vout 0 {cload}
bload vout 0 i={iload*tanh(v(vout)/0.1)}

* The control section comes from model/whole.py, one block a pass.
