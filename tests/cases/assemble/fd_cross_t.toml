# Columns: n1 | stage 1 | VSS/VDD | stage 3 | n3 || n2 | stage 2 | VSS/VDD | stage 4 | X.
# n1's strap is at the left end and stage 2 sits past the n3 and n2 straps.
cell = "fd_cross_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1", "XN3", "XN2", "XN4"]
pmos = ["XP1", "XP3", "XP2", "XP4"]
