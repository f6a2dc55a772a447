// An instance pin tied to a constant instead of a tie cell.
module constant (A, Y);
  input A;
  output Y;

  sg13g2_nand2_1 gate (.A(A), .B(1'b1), .Y(Y));
endmodule
