* NAND3, Y = !(A & B & C): three-high nmos stack, parallel pmos.
.subckt nand3 A B C Y VDD VSS
XNA Y A m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNB m1 B m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNC m2 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPA Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPB Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPC Y C VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends nand3
