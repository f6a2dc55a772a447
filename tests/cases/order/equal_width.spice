* AOI21 listed B, A1, A2: orders A1 A2 B and A2 A1 B are equally wide, A1 B A2 is wider.
.subckt equal_width A1 A2 B Y VDD VSS
XPB Y B p VDD sg13_lv_pmos w=0.84u l=0.15u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 m=1
XPA1 p A1 VDD VDD sg13_lv_pmos w=0.84u l=0.15u ng=1 m=1
XNA1 Y A1 m VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 m=1
XPA2 p A2 VDD VDD sg13_lv_pmos w=0.84u l=0.15u ng=1 m=1
XNA2 m A2 VSS VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 m=1
.ends equal_width
