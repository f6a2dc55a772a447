* Stand-in checker_block whose FLAG dips for 50 ps at 5 ns, three cycles after arming
.subckt checker_block CLK ARM FLAG VDD VSS
Vdip dip VSS PWL(0 1.2 5n 1.2 5.02n 0 5.07n 0 5.09n 1.2)
Rflag dip FLAG 1k
Cflag FLAG VSS 5f
Rclk CLK VSS 1meg
Rarm ARM VSS 1meg
.ends checker_block
