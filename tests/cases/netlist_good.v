/* Flat netlist in the layout of Yosys write_verilog, with the cells of netlist_cells.lib */

module top(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire [1:0] state;
  cell_nand _1_ (
    .A(state[0]),
    .B(d),
    .Y(_0_)
  );
  cell_flop _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(state[0]),
    .QB()
  );
  cell_latch \hold_reg[1]  (
    .D(state[0]),
    .EN(clk),
    .STATE(state[1])
  );
  cell_scan _3_ (
    .D(state[1]),
    .Q(q)
  );
endmodule
