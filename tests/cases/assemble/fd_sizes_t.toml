# Columns: n1 | stage 1 | VSS/VDD | stage 2 | X; both rows step in W at the supply contact.
cell = "fd_sizes_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1A", "XN1B", "XN1C", "XN2B", "XN2A"]
pmos = ["XP1A", "XP1B", "XP1C", "XP2B", "XP2A"]
