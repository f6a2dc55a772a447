# With G high and C low the TG passes !A over the weak inverter from B.
cell = "fd_tg1_t"
function = "!A"

[pins]
A = "input"
B = "input"
C = "input"
G = "input"
Y = "output"
VDD = "power"
VSS = "ground"
