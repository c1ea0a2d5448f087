current_design adapt

# CLOCK
set period 6.4
create_clock -name adapt_clock -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks adapt_clock]

# DECISIONS
# The capture cell launches dk, dkm1 and ek on the falling edge of clk8, half a period before the
# edge this block samples on. Its bench measures 91 ps (ff_cold) to 314 ps (ss_cold) from the clk8
# fall to the outputs.
set decisions [get_ports {dk dkm1 ek}]
set_input_delay -max [expr {$period / 2 + 0.314}] -clock adapt_clock $decisions
set_input_delay -min [expr {$period / 2 + 0.091}] -clock adapt_clock $decisions

# OTHER INPUTS AND OUTPUTS
# The mode, reset and static codes come from registers on the same divided clock, and the level
# is taken again by the capture cell on the clk8 fall.
set others [delete_from_list [all_inputs] [concat [get_ports clk] $decisions]]
set_input_delay [expr {0.3 * $period}] -clock adapt_clock $others
set_output_delay [expr {0.3 * $period}] -clock adapt_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
