/* Flat netlist with no sequential cell */

module top(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  cell_nand _0_ (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
