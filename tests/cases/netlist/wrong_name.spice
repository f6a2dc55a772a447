* Test input for tests/test_netlist.py: the subckt's name is not the file's cell.
.subckt fd_other A X VDD VSS
XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 X A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends
