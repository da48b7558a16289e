/* Flat netlist with a flop whose state pin is left out */

module top(clk, d);
  input clk;
  wire clk;
  input d;
  wire d;
  cell_flop _0_ (
    .CLK(clk),
    .D(d)
  );
endmodule
