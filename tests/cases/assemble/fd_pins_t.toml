# Pin Y is not a port of the schematic, and port X is not a pin here.
cell = "fd_pins_t"
function = "!A"

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"
