# The stack stays whole: X | XN1A | s1a | XN1B | s1b | XN1C | VSS, and the same in the PMOS row.
cell = "fd_break_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
