# Ideal inverter into a resistor: Y = !A is not X = A, so its edges start from DC only.
cell = "fd_rcinv_t"
function = "!A"
footprint = "INV"

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"
