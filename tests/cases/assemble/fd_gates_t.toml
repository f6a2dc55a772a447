# Columns pair by gate net: XN1 with XP1 on A, XN2 with XP2 on n1.
cell = "fd_gates_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
