* NOR2, Y = !(A | B): parallel nmos, series pmos.
.subckt nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPA m A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XPB Y B m VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends nor2
