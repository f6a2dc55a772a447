# Columns B, A, inverter. NMOS: VSS | B | m | A | y, then the inverter's X or VSS: a break.
# PMOS: VDD | B | y | A | VDD | inverter | X would share VDD, but breaks with the NMOS.
cell = "fd_onerow_t"
function = "A&B"

[pins]
A = "input"
B = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XNB", "XNA", "XNI"]
pmos = ["XPB", "XPA", "XPI"]
