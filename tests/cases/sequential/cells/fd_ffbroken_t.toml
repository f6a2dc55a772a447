# A flip-flop whose extraction calls a subckt that no file defines
cell = "fd_ffbroken_t"
function = "IQ"
clocked_on = "CLK"
next_state = "D"

[pins]
CLK = "input"
D = "input"
Q = "output"
VDD = "power"
VSS = "ground"
