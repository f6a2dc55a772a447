# One column, XN1 under XP1: same gate net, different L, so no one GatPoly line.
cell = "fd_lengths_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1"]
pmos = ["XP1"]
