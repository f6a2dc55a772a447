* fd_ffbroken_t: calls a subckt that no file defines
.subckt fd_ffbroken_t CLK D Q VDD VSS
XMISSING CLK D Q VDD VSS no_such_subckt
.ends fd_ffbroken_t
