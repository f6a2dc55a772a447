current_design holdpipe

set clock_period 5.0
create_clock -name core_clock -period $clock_period [get_ports clk]

# HOLD NEED
# The clock stays ideal up to placement, so this uncertainty alone makes
# every flop-to-flop path fail hold.
set_clock_uncertainty -hold 0.43 [get_clocks core_clock]

# IO AND RESET
set_input_delay 0 -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock core_clock [all_outputs]
set_false_path -from [delete_from_list [all_inputs] [get_ports clk]]
set_false_path -to [all_outputs]
