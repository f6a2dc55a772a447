* Three-high stack inverter tapered towards the supplies: W steps at the uncontacted joints.
.subckt tapered_stack A X VDD VSS
XP1A X A p1a VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP1B p1a A p1b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP1C p1b A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XN1A X A s1a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN1B s1a A s1b VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XN1C s1b A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends tapered_stack
