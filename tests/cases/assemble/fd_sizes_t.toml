# Columns: X | stage 2 | VSS/VDD | stage 1 | n1; both rows step in W at the supply contact.
cell = "fd_sizes_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
