// ----------------------------------------------------------------------
// paths_bus.v
// Three-state bus whose longest path enables a driver
// ----------------------------------------------------------------------

module sample(en, a, b, y, spare);
  input  en, a, b;
  output y, spare;
  wire   enable, bus;

  sg13g2_inv_1   u1 (.A(en), .Y(enable));
  sg13g2_ebufn_2 u2 (.A(a), .TE_B(enable), .Z(bus));
  sg13g2_ebufn_2 u3 (.A(b), .TE_B(en), .Z(bus));
  sg13g2_inv_1   u4 (.A(bus), .Y(y));
  sg13g2_nand2_1 u5 (.A(enable), .B(a), .Y(spare));
endmodule
