current_design adapt

# CLOCK
set period 6.4
create_clock -name adapt_clock -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks adapt_clock]

# INPUTS AND OUTPUTS
# The decisions come from, and the codes go to, registers on the same divided clock.
set_input_delay [expr {0.3 * $period}] -clock adapt_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.3 * $period}] -clock adapt_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
