* The TG latch of tg_latch.spice with its devices listed in reverse.
.subckt tg_latch_reversed D CN CP Q VDD VSS
XPQ Q MB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNQ Q MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPK M MB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XNK M MB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XPI MB M VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNI MB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPT M CN DN VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNT DN CP M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPD DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XND DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends tg_latch_reversed
