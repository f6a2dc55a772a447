current_design checker_block

# CLOCK
# The clock tree is built in the netlist, so its delays must be propagated.
set clock_period 5.25
create_clock -name checker_clock -period $clock_period [get_ports CLK]
set_propagated_clock [get_clocks checker_clock]

# ARM AND FLAG
# The testbench raises ARM on a falling edge of CLK.
set_input_delay [expr {$clock_period / 2.0}] -clock checker_clock [get_ports ARM]
set_false_path -to [get_ports FLAG]
