* Supply for the stand-in block
.param vdd=1.2
