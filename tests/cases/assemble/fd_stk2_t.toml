# Two-high stack inverter: X | XN1/XP1 | s1, p1 | XN2/XP2 | VSS, VDD.
cell = "fd_stk2_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
