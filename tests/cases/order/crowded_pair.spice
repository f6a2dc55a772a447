* Two inverters: sharing their supply joint would leave both gate contacts one joint's gap.
.subckt crowded_pair A B Y1 Y2 VDD VSS
XN1 Y1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 Y1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN2 Y2 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP2 Y2 B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ends crowded_pair
