// ----------------------------------------------------------------------
// nor2_top.v
// One case_nor2 between ports
// ----------------------------------------------------------------------

module nor2_top (A, B, Y);
  input  A, B;
  output Y;

  case_nor2 gate (.A(A), .B(B), .Y(Y));
endmodule
