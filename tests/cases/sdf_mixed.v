// ----------------------------------------------------------------------
// sdf_mixed.v
// Conditional and three-state IOPATHs: xnor2_1 and ebufn_2
// ----------------------------------------------------------------------

module sdf_mixed (a, b, c, oe, y, z);
  input  a, b, c, oe;
  output y, z;

  sg13g2_xnor2_1 compare (.A(a), .B(b), .Y(y));
  sg13g2_ebufn_2 driver  (.A(c), .TE_B(oe), .Z(z));
endmodule
