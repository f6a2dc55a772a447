* fd_dly2_1: two stacked-device inverters, X = A (finedelay architecture §10).
* Schematic and LVS reference; a source file, never derived from the layout.
* Sizes: reports/sizing.md.
.subckt fd_dly2_1 A X VDD VSS
* stage 1: A -> n1, three devices in series on each side
XP1A n1 A p1a VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP1B p1a A p1b VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP1C p1b A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1A n1 A s1a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN1B s1a A s1b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN1C s1b A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* stage 2: n1 -> X
XP2A X n1 p2a VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP2B p2a n1 p2b VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP2C p2b n1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN2A X n1 s2a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2B s2a n1 s2b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2C s2b n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends fd_dly2_1
