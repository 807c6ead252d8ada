// ----------------------------------------------------------------------
// tribuf_map.v
// Yosys techmap of three-state buffers to sg13g2_ebufn_2
// ----------------------------------------------------------------------

module \$_TBUF_ (input A, input E, output Y);
  sg13g2_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
