# The cell name is not the file's name.
cell = "fd_stk2_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
