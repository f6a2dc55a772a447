* fd_rc_t: ideal buffer into 20 kOhm, 2 fF on A; no devices, so no leakage
.subckt fd_rc_t A X VDD VSS
CIN A VSS 2f
EBUFFER middle VSS A VSS 1
ROUT middle X 20k
.ends fd_rc_t
