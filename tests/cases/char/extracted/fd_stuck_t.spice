* fd_stuck_t: X tied low through a resistor, A loads nothing but a capacitor
.subckt fd_stuck_t A X VDD VSS
CIN A VSS 2f
RTIE X VSS 1k
.ends fd_stuck_t
