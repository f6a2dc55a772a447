// A bit past the declared range of a bus.
module out_of_range (D, Y);
  input [1:0] D;
  output Y;

  sg13g2_inv_1 driver (.A(D[2]), .Y(Y));
endmodule
