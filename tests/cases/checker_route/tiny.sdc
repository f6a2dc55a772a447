create_clock -name clock -period 4.0 [get_ports CLK]
set_input_delay 0.2 -clock clock [get_ports {D[*] RESET_B}]
set_output_delay 0.2 -clock clock [get_ports {Q[*]}]
