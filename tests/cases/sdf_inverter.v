// ----------------------------------------------------------------------
// sdf_inverter.v
// One sg13g2_inv_1 between ports
// ----------------------------------------------------------------------

module sdf_inverter (a, y);
  input  a;
  output y;

  sg13g2_inv_1 gate (.A(a), .Y(y));
endmodule
