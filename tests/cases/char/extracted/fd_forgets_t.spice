* fd_forgets_t: ideal buffer into 20 kOhm, 2 fF on A, whose gain falls to zero at 9.5 ns,
* after the longest settling probe ends and before the edge after the toggle starts
.subckt fd_forgets_t A X VDD VSS
CIN A VSS 2f
VGAIN gain VSS PWL(0 1 9.5n 1 9.6n 0)
BBUFFER middle VSS V=V(A,VSS)*V(gain,VSS)
ROUT middle X 20k
.ends fd_forgets_t
