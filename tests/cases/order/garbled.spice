* Inverter whose pmos line has a garbled W (line 3).
.subckt garbled A X VDD VSS
XP1 X A VDD VDD sg13_lv_pmos w=0.4#2u l=0.13u ng=1 m=1
XN1 X A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends garbled
