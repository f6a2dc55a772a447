# Column 1 is XN1 (gate A) under XP2 (gate n1): one GatPoly line cannot carry both nets.
cell = "fd_gates_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1", "XN2"]
pmos = ["XP2", "XP1"]
