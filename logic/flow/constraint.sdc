# Tuning controller constraints
current_design tune_ctrl

set clk_period 62.5
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.5 [get_clocks clk_ref]

# Asynchronous inputs, each into its own synchroniser
set_false_path -from [get_ports {rst_n power_good self_tune master}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Outputs into the level shifters
set_output_delay [expr {0.2 * $clk_period}] -clock clk_ref [all_outputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
