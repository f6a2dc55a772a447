# Ideal buffer into a resistor, with a plain capacitor on A: delay and pin capacitance
# have hand values.
cell = "fd_rc_t"
function = "A"
footprint = "DLY"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
