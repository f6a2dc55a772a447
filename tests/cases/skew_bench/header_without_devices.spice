* typ_1p20V_25C
.lib /kit/models/cornerRES.lib res_typ
.temp 25
.param vdd=1.2
