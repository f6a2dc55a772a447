* Four stacked-device inverters, X = A: k = 2, 3, 3, 2; W n 0.30 um, W p 0.60 um, L 0.18 um.
.subckt fd_chain4_t A X VDD VSS
* stage 1: A -> n1
XP1A n1 A p1a VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP1B p1a A VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN1A n1 A s1a VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN1B s1a A VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
* stage 2: n1 -> n2
XP2A n2 n1 p2a VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP2B p2a n1 p2b VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP2C p2b n1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN2A n2 n1 s2a VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN2B s2a n1 s2b VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN2C s2b n1 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
* stage 3: n2 -> n3
XP3A n3 n2 p3a VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP3B p3a n2 p3b VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP3C p3b n2 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN3A n3 n2 s3a VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN3B s3a n2 s3b VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN3C s3b n2 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
* stage 4: n3 -> X
XP4A X n3 p4a VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP4B p4a n3 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN4A X n3 s4a VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN4B s4a n3 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
.ends fd_chain4_t
