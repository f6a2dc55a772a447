// Small modules that the schematic writer must refuse or mend.
module unknown_master (A, Y);
  input A;
  output Y;

  sg13g2_inv_9 too_strong (.A(A), .Y(Y));
endmodule

module open_input (A, Y);
  input A;
  output Y;

  sg13g2_nand2_1 half_tied (.A(A), .Y(Y));
endmodule

module open_output (A, Y);
  input A;
  output Y;

  sg13g2_inv_1 driver (.A(A), .Y(Y));
  sg13g2_inv_1 load (.A(Y), .Y());
endmodule

module wrong_pin (A, Y);
  input A;
  output Y;

  fd_dly2_1 hold (.A(A), .Y(Y));
endmodule
