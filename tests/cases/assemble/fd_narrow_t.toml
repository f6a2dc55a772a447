# Columns: n1 | stage 1 | VSS/VDD | stage 2 | X; every contact beside a narrow gate sits in a
# widened Activ pad.
cell = "fd_narrow_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1A", "XN1B", "XN2B", "XN2A"]
pmos = ["XP1A", "XP1B", "XP2B", "XP2A"]
