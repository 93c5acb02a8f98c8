// ----------------------------------------------------------------------------
// flop_check.v
// One dfxtp_1 between an input and an output, for OpenSTA
// ----------------------------------------------------------------------------

module flop_check (clk, d, q);
  input  clk;
  input  d;
  output q;

  sky130_fd_sc_hd__dfxtp_1 u_flop (.CLK(clk), .D(d), .Q(q));
endmodule
