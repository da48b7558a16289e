/* Flat netlist cut off before its end */

module top(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  cell_flop _0_ (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
