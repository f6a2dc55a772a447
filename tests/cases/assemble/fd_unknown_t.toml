# XN1D is not in the schematic; XN1C is left out for it.
cell = "fd_unknown_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1A", "XN1B", "XN1D"]
pmos = ["XP1A", "XP1B", "XP1C"]
