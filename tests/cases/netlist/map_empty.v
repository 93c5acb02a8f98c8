// ----------------------------------------------------------------------------
// map_empty.v
// Netlist of wires only, with no cell
// ----------------------------------------------------------------------------

module map_empty (a, y);
  input a;
  output y;

  assign y = a;
endmodule
