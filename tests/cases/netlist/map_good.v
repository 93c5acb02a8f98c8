// ----------------------------------------------------------------------------
// map_good.v
// Netlist using only cells of map_complete.lib
// ----------------------------------------------------------------------------

module map_good (a, b, y);
  input a;
  input b;
  output y;
  wire n1;

  (* keep = 1 *)
  map_nand2 \u_nand[0]  (
    .A(a),
    .B(b),
    .Y(n1)
  );
  map_inv u_inv (.A(n1), .Y(y));
endmodule
