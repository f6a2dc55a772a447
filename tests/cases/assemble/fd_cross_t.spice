* Four inverters, X = A, whose n1 track must cross stage 1 and its input pad.
.subckt fd_cross_t A X VDD VSS
XP1 n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XP4 X n3 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN4 X n3 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
.ends fd_cross_t
