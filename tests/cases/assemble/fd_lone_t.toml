# Columns: n1 | stage 1 | VSS/VDD | stage 2 | X. A's pad sits between the n1 strap and
# stage 2's first gate, which leaves room only from L 0.15 um up.
cell = "fd_lone_t"
function = "A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
