// ----------------------------------------------------------------------------
// map_internal.v
// Netlist holding an unmapped Yosys gate
// ----------------------------------------------------------------------------

module map_internal (a, b, y);
  input a;
  input b;
  output y;
  wire n1;

  \$_AND_  _0_ (
    .A(a),
    .B(b),
    .Y(n1)
  );
  map_inv _1_ (.A(n1), .Y(y));
endmodule
