# Order XN1A XN1C XN1B: XN1A and XN1C share no diffusion net, so a break would be needed.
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
