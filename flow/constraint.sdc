current_design farwake_ctrl

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]

# q comes from the slicer latch, which resolves after the falling edge
set_input_delay [expr 0.2 * $clk_period] -clock clk -clock_fall [get_ports q]
set_input_delay [expr 0.2 * $clk_period] -clock clk [get_ports {rst_n word[*]}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
