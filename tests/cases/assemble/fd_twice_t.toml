# XN1C and XP1C are listed twice; no device is missing.
cell = "fd_twice_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1A", "XN1B", "XN1C", "XN1C"]
pmos = ["XP1A", "XP1B", "XP1C", "XP1C"]
