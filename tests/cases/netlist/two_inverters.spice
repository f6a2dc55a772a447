* Test input for tests/test_netlist.py: two inverters in series (X = A), written in the
* kit's style, with the forms the reader must take: comments, '+' lines, M and X
* prefixes, upper-case cards, suffixes n and u, an exponent and a trailing '$' comment.
.SUBCKT two_inverters A X VDD VSS
XN1 mid A VSS VSS sg13_lv_nmos w=420n l=0.13u ng=1 m=1
XP1 mid A VDD VDD sg13_lv_pmos
+ w=1.12u l=130.00n
* a comment between a card and its continuation line
+ ng=2 m=1 $ two gate fingers
MN2 X mid VSS VSS sg13_lv_nmos w=7.4e-07 l=0.13u ad=2.516e-13 as=2.516e-13
mp2 X mid VDD VDD SG13_LV_PMOS w = 1.5u l=0.13u m=3 ; three in parallel

.ENDS two_inverters
