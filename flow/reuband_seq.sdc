current_design reuband_seq

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# ASYNCHRONOUS CLEARS
# rst_n and test_en clear every flop at any time, and enable_sync holds the
# counter until their release is synchronised. Hold and removal from them are
# not checked, while recovery keeps the input budget.
set_false_path -hold -from [get_ports {rst_n test_en}]
