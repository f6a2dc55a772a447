* NAND2 and an inverter, X = A & B; in the order B, A, inverter only the NMOS row needs a break.
.subckt fd_onerow_t A B X VDD VSS
XNA y A m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNB m B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPA y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPB y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNI X y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI X y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends fd_onerow_t
