# Port X of the schematic has no pin here.
cell = "fd_pinless_t"
function = "!A"

[pins]
A = "input"
VDD = "power"
VSS = "ground"
