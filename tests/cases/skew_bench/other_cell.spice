* a netlist without fd_dfftgk_1
.subckt fd_hold_1 A X VDD VSS
RX A X 1k
.ends fd_hold_1
