// Two modules that nothing instantiates.
module first (A, Y);
  input A;
  output Y;

  sg13g2_inv_1 driver (.A(A), .Y(Y));
endmodule

module second (A, Y);
  input A;
  output Y;

  sg13g2_inv_1 driver (.A(A), .Y(Y));
endmodule
