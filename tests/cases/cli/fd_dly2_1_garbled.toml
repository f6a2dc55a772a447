# fd_dly2_1's recipe with the [pins] table header left open (no closing bracket on line 6).
cell = "fd_dly2_1"
function = "A"
footprint = "FDSTACK2"

[pins
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
