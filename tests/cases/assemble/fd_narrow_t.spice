* Two stacked-device inverters, X = A, with W under a contact's Activ (Cnt.a + 2 Cnt.c = 0.30 um):
* stage 1 k = 2, W n 0.15 um, W p 0.15 um, L 0.13 um; stage 2 k = 2, W n 0.15 um, W p 0.30 um, L 0.18 um.
.subckt fd_narrow_t A X VDD VSS
* stage 1: A -> n1
XP1A n1 A p1a VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP1B p1a A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN1A n1 A s1a VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN1B s1a A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* stage 2: n1 -> X
XP2A X n1 p2a VDD sg13_lv_pmos w=0.3u l=0.18u ng=1 m=1
XP2B p2a n1 VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1 m=1
XN2A X n1 s2a VSS sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
XN2B s2a n1 VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
.ends fd_narrow_t
