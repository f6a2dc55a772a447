* Three inverters, X = !A.
.subckt chain3 A X VDD VSS
XP1 n1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP3 X n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN3 X n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends chain3
