// Two hold-fixed lanes on a skewed clock, a small stand-in for the checker.
module tiny (CLK, RESET_B, D, Q);
  input CLK;
  input RESET_B;
  input [1:0] D;
  output [1:0] Q;

  wire clock_root;
  wire clock_late;

  // CLOCK TREE
  sg13g2_buf_4 clock_root_buffer (.A(CLK), .X(clock_root));
  sg13g2_buf_1 clock_delay (.A(clock_root), .X(clock_late));

  // LANES
  tiny_lane lane0 (.CLK(clock_root), .CLK_LATE(clock_late), .RESET_B(RESET_B), .D(D[0]), .Q(Q[0]));
  tiny_lane lane1 (.CLK(clock_root), .CLK_LATE(clock_late), .RESET_B(RESET_B), .D(D[1]), .Q(Q[1]));
endmodule

module tiny_lane (CLK, CLK_LATE, RESET_B, D, Q);
  input CLK;
  input CLK_LATE;
  input RESET_B;
  input D;
  output Q;

  wire launch;
  wire short2;
  wire short4;
  wire inverted;
  wire restored;
  wire load;

  sg13g2_dfrbpq_1 launch_flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(launch));
  fd_dly2_1 hold2 (.A(launch), .X(short2));
  fd_dly4_1 hold4 (.A(short2), .X(short4));
  sg13g2_inv_1 stage_a (.A(short4), .Y(inverted));
  sg13g2_inv_1 stage_b (.A(inverted), .Y(restored));

  // Load inverter whose output drives nothing
  sg13g2_inv_1 stage_load (.A(inverted), .Y(load));

  sg13g2_dfrbpq_1 capture_flop (.CLK(CLK_LATE), .D(restored), .RESET_B(RESET_B), .Q(Q));
endmodule
