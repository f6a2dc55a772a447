# Three nmos and two pmos on gate A at one L: one nmos is left without a column.
cell = "fd_missing_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
