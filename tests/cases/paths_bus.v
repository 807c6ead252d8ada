// ----------------------------------------------------------------------
// paths_bus.v
// Three-state bus whose longest path passes a disable arc
// ----------------------------------------------------------------------
// The six loads l0 to l5 slow the rising edge of enable, so OpenSTA's
// longest path to y disables u2, and the enable path lies behind it.

module sample(en, a, b, y, spare, d0, d1, d2, d3, d4, d5);
  input  en, a, b;
  output y, spare, d0, d1, d2, d3, d4, d5;
  wire   enable, bus;

  sg13g2_inv_1   u1 (.A(en), .Y(enable));
  sg13g2_ebufn_2 u2 (.A(a), .TE_B(enable), .Z(bus));
  sg13g2_ebufn_2 u3 (.A(b), .TE_B(en), .Z(bus));
  sg13g2_inv_1   u4 (.A(bus), .Y(y));
  sg13g2_nand2_1 u5 (.A(enable), .B(a), .Y(spare));

  // ---- loads on enable
  sg13g2_nand2_1 l0 (.A(enable), .B(a), .Y(d0));
  sg13g2_nand2_1 l1 (.A(enable), .B(a), .Y(d1));
  sg13g2_nand2_1 l2 (.A(enable), .B(a), .Y(d2));
  sg13g2_nand2_1 l3 (.A(enable), .B(a), .Y(d3));
  sg13g2_nand2_1 l4 (.A(enable), .B(a), .Y(d4));
  sg13g2_nand2_1 l5 (.A(enable), .B(a), .Y(d5));
endmodule
