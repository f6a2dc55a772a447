# fd_dly2_1's recipe with the [order] table left open (no closing bracket on line 12).
cell = "fd_dly2_1"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1A", "XN1B", "XN1C", "XN2C", "XN2B", "XN2A"
pmos = ["XP1A", "XP1B", "XP1C", "XP2C", "XP2B", "XP2A"]
