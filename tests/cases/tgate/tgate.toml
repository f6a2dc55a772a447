# The one-TG-column test cell in the kit's DRC and LVS, drawn by `make tgate`.
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[library]
cells = ["fd_tg1_t"]
layout = "build/tgate/gds/{cell}.gds"
schematic = "tests/cases/assemble/{cell}.spice"
lef = ["build/tgate/lef/{cell}.lef"]
verilog = ""
