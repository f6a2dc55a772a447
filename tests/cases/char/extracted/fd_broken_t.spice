* fd_broken_t: calls a subckt that no file defines
.subckt fd_broken_t A X VDD VSS
XMISSING A X no_such_subckt
.ends fd_broken_t
