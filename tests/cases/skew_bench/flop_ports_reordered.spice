* fd_dfftgk_1 stand-in: ports in an extraction's order, no devices
.subckt fd_dfftgk_1 VDD VSS Q D CLK
RQ Q VSS 1meg
.ends fd_dfftgk_1
