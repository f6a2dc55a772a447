* fd_rcinv_t: ideal inverter into 20 kOhm, 2 fF on A; no devices, so no leakage
.subckt fd_rcinv_t A Y VDD VSS
CIN A VSS 2f
EINVERTER middle VSS VDD A 1
ROUT middle Y 20k
.ends fd_rcinv_t
