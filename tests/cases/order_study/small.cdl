************************************************************************
* Library Name: order_study
* Cell Name:    study_inv
************************************************************************

.SUBCKT study_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

************************************************************************
* Library Name: order_study
* Cell Name:    study_stack2
************************************************************************

.SUBCKT study_stack2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A net1 VSS sg13_lv_nmos M=1 W=740.00n L=130.00n NG=1 $ upper-case parameters
MN1 net1 B VSS VSS SG13_LV_NMOS m=1 w = 740.00n l=130.00n ng=1
MP0 Y A net2 VDD sg13_lv_pmos m=1
+ w=1.12u l=130.00n ng=1
$ a comment line of its own
MP1 net2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
