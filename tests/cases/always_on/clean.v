// One isolated output from a kit flip-flop, with the three always-on controls spread by aon_buf_x2
module aon_case (clk, rst_n, d, sleep, iso, ret_n, q);
  input clk, rst_n, d, sleep, iso, ret_n;
  output q;
  wire sleep_aon, iso_aon, ret_n_aon, state;
  aon_buf_x2 u_sleep_buf (.A(sleep), .X(sleep_aon));
  aon_buf_x2 u_iso_buf (.A(iso), .X(iso_aon));
  aon_buf_x2 u_ret_n_buf (.A(ret_n), .X(ret_n_aon));
  sg13g2_dfrbp_1 u_state (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(state), .Q_N());
  iso_and_x1 u_q (.A(state), .ISO(iso_aon), .Y(q));
endmodule
