# Order XN1A XN1C XN1B: a break after XN1A leaves s1a at both ends of the NMOS row, which
# would need a track along the row.
cell = "fd_break_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[order]
nmos = ["XN1A", "XN1C", "XN1B"]
pmos = ["XP1A", "XP1C", "XP1B"]
