# NMOS: D | N1 | c || VSS | N2 | Y. PMOS: D | P1 | c || c | P2 | Y, with c bridged over the break.
cell = "fd_bridge_t"
function = "D&!B"

[pins]
D = "input"
G = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"
