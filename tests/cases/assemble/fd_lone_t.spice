* Two inverters, X = A: stage 1 a single device per side beside the n1 strap, stage 2 k = 2.
.subckt fd_lone_t A X VDD VSS
* stage 1: A -> n1
XP1 n1 A VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 m=1
* stage 2: n1 -> X
XP2A X n1 p2a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XP2B p2a n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN2A X n1 s2a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2B s2a n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends fd_lone_t
