# A cell whose output never moves from VSS.
cell = "fd_stuck_t"
function = "A"
footprint = "DLY"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
