# CP-SAT's columns: inverter, B, A, without a break. NMOS: X | inverter | VSS | B | m | A | y.
# PMOS: X | inverter | VDD | B | y | A | VDD. y is contacted at different terminals in the two
# rows. In the order B, A, inverter the NMOS row breaks after A, and the PMOS row with it.
cell = "fd_onerow_t"
function = "A&B"

[pins]
A = "input"
B = "input"
X = "output"
VDD = "power"
VSS = "ground"
