# Ideal buffer that lets go of its output 9.5 ns into a run: an edge from DC passes, and the
# edge after the toggle never reaches X.
cell = "fd_forgets_t"
function = "A"
footprint = "DLY"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
