# A cell with a recipe and no extracted netlist.
cell = "fd_unextracted_t"
function = "A"
footprint = "DLY"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
