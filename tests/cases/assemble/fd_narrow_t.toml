# Columns: X | stage 2 | VSS/VDD | stage 1 | n1; every contact beside a narrow gate sits in a
# widened Activ pad.
cell = "fd_narrow_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
