* fd_dly2_1: two stacked-device inverters, X = A (finedelay architecture §10).
* Schematic and LVS reference; a source file, never derived from the layout.
* Sizes from reports/sizing.md: four devices in series per side and stage,
* W n = 0.30 um, W p = 0.60 um, L = 0.18 um.
.subckt fd_dly2_1 A X VDD VSS
* stage 1: A -> n1
XP1A n1 A p1a VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP1B p1a A p1b VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP1C p1b A p1c VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP1D p1c A VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN1A n1 A s1a VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN1B s1a A s1b VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN1C s1b A s1c VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN1D s1c A VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
* stage 2: n1 -> X
XP2A X n1 p2a VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP2B p2a n1 p2b VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP2C p2b n1 p2c VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP2D p2c n1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN2A X n1 s2a VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN2B s2a n1 s2b VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN2C s2b n1 s2c VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XN2D s2c n1 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
.ends fd_dly2_1
