* Two-high stack inverter and two inverters, X = !A: three stages whose outputs differ need one break.
.subckt one_break A X VDD VSS
XP1A n1 A p1a VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP1B p1a A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1A n1 A s1a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN1B s1a A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.42u l=0.15u ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 m=1
XP3 X n2 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN3 X n2 VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
.ends one_break
