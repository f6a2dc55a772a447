* AND2 as NAND2 and inverter, X = A & B, with narrow devices in the NAND2.
.subckt and2 A B X VDD VSS
XNA y A m VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XNB m B VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XPA y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPB y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNI X y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI X y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends and2
