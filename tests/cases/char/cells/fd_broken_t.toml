# A cell whose netlist calls a subckt that does not exist: ngspice fails.
cell = "fd_broken_t"
function = "A"
footprint = "DLY"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
