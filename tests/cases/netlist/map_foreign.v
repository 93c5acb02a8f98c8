// ----------------------------------------------------------------------------
// map_foreign.v
// Netlist naming a cell absent from map_complete.lib
// ----------------------------------------------------------------------------

module map_foreign (a, b, y);
  input a;
  input b;
  output y;
  wire n1;

  map_nor2 u_nor (
    .A(a),
    .B(b),
    .Y(n1)
  );
  map_inv u_inv (.A(n1), .Y(y));
endmodule
