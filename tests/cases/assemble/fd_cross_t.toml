# Columns: n1 | stage 1 | VSS/VDD | stage 2 | n2 || n3 | stage 3 | VSS/VDD | stage 4 | X.
# n1's strap is at the left end, so its track to stage 2 crosses stage 1, whose input pad is A's.
cell = "fd_cross_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
