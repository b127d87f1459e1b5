Fast bench's top level for the turn-off and junction measurements
.include cells.spice
xdut vdd vdd_generator 0 clk vout sensed_analog
.subckt sensed_analog vdd vdd_generator vss clk vout
xgenerator clk vdd_generator vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd_generator vss nonoverlap
xcore vdd vss switch_a switch_a_n switch_b switch_b_n plate_a plate_b vdd vout pump_core
.ends sensed_analog
.end
