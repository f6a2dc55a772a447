# Columns: n1 | stage 1 | VSS/VDD | stage 2 | n2 || n3 | stage 3 | VSS/VDD | stage 4 | X.
# n2 and n3 face each other across a diffusion break, and n2 reaches stage 3's gates under
# the n3 strap.
cell = "fd_chain4_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
