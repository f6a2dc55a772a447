* Two inverters in a chain, A -> n1 -> X, listed so that the first nmos and the first pmos differ in gate.
.subckt fd_gates_t A X VDD VSS
XP2 X n1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP1 n1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2 X n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends fd_gates_t
