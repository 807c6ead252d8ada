// ----------------------------------------------------------------------
// ebufn_top.v
// One sg13g2_ebufn_2 between ports
// ----------------------------------------------------------------------

module ebufn_top (A, TE_B, Z);
  input  A, TE_B;
  output Z;

  sg13g2_ebufn_2 driver (.A(A), .TE_B(TE_B), .Z(Z));
endmodule
