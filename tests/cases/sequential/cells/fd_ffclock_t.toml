# A flip-flop clocked on a pin the bench does not drive
cell = "fd_ffclock_t"
function = "IQ"
clocked_on = "CK"
next_state = "D"

[pins]
CK = "input"
D = "input"
Q = "output"
VDD = "power"
VSS = "ground"
