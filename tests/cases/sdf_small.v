// two flip-flops and a latch of the written library among kit gates
module sdf_small (clk, rst_n, d, en, q, lq);
  input clk, rst_n, d, en;
  output q, lq;
  wire d_buf, q1, q1_n, q2, n1, n2, clk_n, tie_hi;

  sg13g2_tiehi u_tie (.L_HI(tie_hi));
  sg13g2_buf_1 u_in (.A(d), .X(d_buf));
  sg13g2_dfrbp_1 u_ff1 (.CLK(clk), .D(d_buf), .RESET_B(rst_n), .Q(q1), .Q_N(q1_n));
  sg13g2_nand2_1 u_nand (.A(q1), .B(en), .Y(n1));
  sg13g2_inv_1 u_inv (.A(n1), .Y(n2));
  sg13g2_dfrbp_1 u_ff2 (.CLK(clk), .D(n2), .RESET_B(tie_hi), .Q(q2), .Q_N());
  sg13g2_inv_1 u_clk_inv (.A(clk), .Y(clk_n));
  sg13g2_dlhq_1 u_lat (.GATE(clk_n), .D(q2), .Q(lq));
  sg13g2_buf_1 u_out (.A(q2), .X(q));
endmodule
