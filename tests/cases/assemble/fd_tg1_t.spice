* One TG column between two contacted neighbours: A's inverter, the TG, and a weak inverter from B; C's inverter gives the TG's pmos gate.
.subckt fd_tg1_t A B C G Y VDD VSS
XN1 N1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 N1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNT N1 G Y VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPT Y GB N1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN2 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XNG GB C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPG GB C VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ends fd_tg1_t
