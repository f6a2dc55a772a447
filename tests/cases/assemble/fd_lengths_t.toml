# XN1 and XP1 share gate A but not L: each is a group of its own, without a partner.
cell = "fd_lengths_t"
function = "!A"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"
