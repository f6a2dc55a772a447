# Line 6 has no closing quote.
cell = "fd_garbled_t"
function = "!A"

[pins]
A = "input
X = "output"
VDD = "power"
VSS = "ground"
