# A flip-flop whose extraction is missing
cell = "fd_ff_t"
function = "IQ"
clocked_on = "CLK"
next_state = "D"

[pins]
CLK = "input"
D = "input"
Q = "output"
VDD = "power"
VSS = "ground"
