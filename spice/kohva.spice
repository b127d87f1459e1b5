* ANALOG TOP
* The logic outputs come in as pins, so the steady-state benches can hold them at their rails.
.subckt kohva_analog vdd vss clk run fast long_dead vout
xgenerator clk run long_dead switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd vss nonoverlap
xcore vdd vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b fast vout pump_core
.ends kohva_analog

* TOP
.subckt kohva vdd vss clk en range_slow vout
xcontrol clk en range_slow run fast long_dead vdd vss kohva_ctrl
xanalog vdd vss clk run fast long_dead vout kohva_analog
.ends kohva
