# With G high and GB low the TG passes !A over the weak inverter from B.
cell = "fd_tg1_t"
function = "!A"

[pins]
A = "input"
B = "input"
G = "input"
GB = "input"
Y = "output"
VDD = "power"
VSS = "ground"
