# XN1C and XP1C are not in the order.
cell = "fd_missing_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1A", "XN1B"]
pmos = ["XP1A", "XP1B"]
