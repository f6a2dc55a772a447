* AOI21, Y = !((A1 & A2) | B).
.subckt aoi21 A1 A2 B Y VDD VSS
XNA1 Y A1 m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNA2 m A2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPA1 p A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPA2 p A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPB Y B p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends aoi21
