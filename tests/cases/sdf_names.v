// escaped names with . [ ] $ / and \ at two levels of hierarchy, as Yosys writes them
module \stage[0]$pair (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire n;
  sg13g2_dfrbp_1 \ctrl.state.out[0]$_DFF_P_  (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(n), .Q_N());
  sg13g2_dfrbp_1 \r/a[1]$x\y.z  (.CLK(clk), .D(n), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule

module sdf_names (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire m, m_n;
  \stage[0]$pair  \u.first[1]  (.clk(clk), .rst_n(rst_n), .d(d), .q(m));
  sg13g2_inv_1 \u/inv  (.A(m), .Y(m_n));
  \stage[0]$pair  u_second (.clk(clk), .rst_n(rst_n), .d(m_n), .q(q));
endmodule
