# Least length is n1 | stage 1 | VSS/VDD | stage 2 | n2 || n3 | stage 3 | VSS/VDD | stage 4 | X,
# where A's pad and stage 2's contact would share the VSS joint: the order takes breaks instead.
cell = "fd_cross_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
