* Pass pair from D to c (N1 and P1, both on G) and an inverter on B whose pull-up runs from c:
* Y = D & !B. The NMOS row breaks between N1 and N2; the PMOS row then holds c on both sides.
* L 0.40 um leaves room for G's pad between the D and c straps.
.subckt fd_bridge_t D G B Y VDD VSS
XN1 D G c VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
XP1 D G c VDD sg13_lv_pmos w=0.42u l=0.4u ng=1 m=1
XN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
XP2 Y B c VDD sg13_lv_pmos w=0.42u l=0.18u ng=1 m=1
.ends fd_bridge_t
