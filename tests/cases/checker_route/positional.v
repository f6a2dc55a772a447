// An instance connected by position.
module positional (A, Y);
  input A;
  output Y;

  sg13g2_inv_1 driver (A, Y);
endmodule
