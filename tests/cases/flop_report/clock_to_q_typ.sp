fd_dfftgk_1 clock-to-Q of Q rising at typ_1p20V_25C, CLK slew 0.0966 ns, load 5 fF
* The models come through the kit's sourcepath; the netlist is copied beside this deck.
.lib cornerMOSlv.lib mos_tt
.include fd_dfftgk_1.spice
.temp 25

* SUPPLIES
VPOWER vdd 0 1.2
VGROUND vss 0 0

* CLOCK
* Straight ramps of 161 ps (96.6 ps from 20 to 80 %) centred on 1.0, 2.5 and 4.0 ns:
* the first edge writes 0, CLK falls, the second edge is measured.
VCLK clk 0 PWL(0 0 0.9195n 0 1.0805n 1.2 2.4195n 1.2 2.5805n 0 3.9195n 0 4.0805n 1.2)

* DATA
* D rises 1 ns before the measured edge, long before the flop's setup.
VD d 0 PWL(0 0 2.9195n 0 3.0805n 1.2)

* FLOP AND LOAD
XFLOP clk d q vdd vss fd_dfftgk_1
CLOAD q 0 5f

.tran 1p 6n 0 10p

* CLOCK TO Q
* From CLK's second rise to Q's rise after it, both at half swing
.meas tran tcq trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 td=3.5n rise=1
.end
