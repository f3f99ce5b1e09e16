current_design sielu_ctrl

set clk_period 30518.0
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
# switch gates and their wiring in the channel
set_load 0.05 [all_outputs]

# soc registers on clk drive and sample the ports
set soc_inputs [get_ports {range_i settle_i}]
set_input_delay -max $io_budget -clock clk $soc_inputs
set_input_delay -min 0.0 -clock clk $soc_inputs
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n is released at any time, and the two-stage synchroniser takes the release.
# A bound replaces the recovery check and no removal check applies.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 1000.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
