// ----------------------------------------------------------------------
// sample.v
// Small design for mapping, SDF and timed paths
// ----------------------------------------------------------------------

module sample (a, b, sel, oe, eq, parity, y, bus_out);
  input  [7:0] a, b;
  input        sel, oe;
  output       eq, parity, bus_out;
  output [15:0] y;

  // ---- compare and parity
  wire [7:0] same = ~(a ^ b);
  assign eq     = &same;
  assign parity = ^(a & b);

  // ---- select, a fanout of sixteen bits
  assign y = sel ? {a & b, a ^ b} : {~(a | b), a};

  // ---- internal three-state bus, one driver enabled at a time
  wire bus;
  assign bus     = oe ? eq : 1'bz;
  assign bus     = oe ? 1'bz : parity;
  assign bus_out = ~bus;
endmodule
