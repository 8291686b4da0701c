# cal_fsm constraints
set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Inputs
# cal_en and rst_n come from registers of the always-on domain on the same 1 MHz clock, and
# cmp from the comparator's latch, which has held its decision for a cycle when it is sampled.
# We allow the outside 30% of the period and take a zero minimum, as for a register placed
# right beside the block.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Outputs
# Most outputs drive the gates of analog switches spread over the filter, so the load is
# larger than one cell input. cal_done goes back to the always-on domain.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate of 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
