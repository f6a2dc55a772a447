* typ_1p20V_25C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 
.temp 25
.param vdd=1.2
