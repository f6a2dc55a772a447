* Two-high stack inverter, X = !A: the base of the W checks (W n 0.3 um, W p 0.42 um).
.subckt fd_stk2_t A X VDD VSS
XP1 X A p1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP2 p1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1 X A s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2 s1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends fd_stk2_t
