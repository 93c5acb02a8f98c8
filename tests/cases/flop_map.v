// ----------------------------------------------------------------------------
// flop_map.v
// A register that Yosys maps onto the library's flip-flop
// ----------------------------------------------------------------------------

module flop_map (clk, d, q);
  input      clk;
  input      d;
  output reg q;

  always @(posedge clk)
    q <= d;
endmodule
