// two scan flip-flops with set and reset, whose SET_B and RESET_B releases are constrained
// against each other, among kit gates
module sdf_non_seq (clk, rst_n, set_n, rst_slow, set_slow, d, scd, sce, q, q_n);
  input clk, rst_n, set_n, rst_slow, set_slow, d, scd, sce;
  output q, q_n;
  wire q1, q1_n, q2;

  sg13g2_sdfbbp_1 u_ff1 (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .RESET_B(rst_n),
                         .SET_B(set_n), .Q(q1), .Q_N(q1_n));
  sg13g2_sdfbbp_1 u_ff2 (.CLK(clk), .D(q1), .SCD(scd), .SCE(sce), .RESET_B(rst_slow),
                         .SET_B(set_slow), .Q(q2), .Q_N(q_n));
  sg13g2_buf_1 u_out (.A(q2), .X(q));
endmodule
