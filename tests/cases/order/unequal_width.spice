* NAND3 listed A, C, B: order A B C needs no break, the listed order A C B needs one.
.subckt unequal_width A B C Y VDD VSS
XNA Y A m1 VSS sg13_lv_nmos w=0.6u l=0.18u ng=1 m=1
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XNC m2 C VSS VSS sg13_lv_nmos w=0.6u l=0.18u ng=1 m=1
XPC Y C VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XNB m1 B m2 VSS sg13_lv_nmos w=0.6u l=0.18u ng=1 m=1
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
.ends unequal_width
