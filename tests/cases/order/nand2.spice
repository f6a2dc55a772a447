* NAND2, Y = !(A & B): series nmos, parallel pmos.
.subckt nand2 A B Y VDD VSS
XNA Y A m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNB m B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPA Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPB Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends nand2
