// ----------------------------------------------------------------------------
// slew_guard.v
// Loaded drivers for the max slew check
// ----------------------------------------------------------------------------

module slew_guard (a_over, b_over, a_inside, a_under, a_past,
                   y_sink, y_inside, y_under, y_past);
  input  a_over;
  input  b_over;
  input  a_inside;
  input  a_under;
  input  a_past;
  output y_sink;
  output y_inside;
  output y_under;
  output y_past;
  wire   n_over;

  // overloaded driver and its sink
  sky130_fd_sc_hd__nand2_1 u_over (.A(a_over), .B(b_over), .Y(n_over));
  sky130_fd_sc_hd__inv_1   u_sink (.A(n_over), .Y(y_sink));

  // well inside the limit
  sky130_fd_sc_hd__buf_1   u_inside (.A(a_inside), .X(y_inside));

  // either side of the crossing
  sky130_fd_sc_hd__inv_1   u_under (.A(a_under), .Y(y_under));
  sky130_fd_sc_hd__inv_1   u_past  (.A(a_past),  .Y(y_past));
endmodule
