// SAMPLE_CELLS keeps every register on the CI sample cells (sg13g2_dfrbp_1 and sg13g2_dlhq_1).
// The mixed chain then has sg13g2_dfrbp_1 in its middle, and the chain without a model is
// built of sg13g2_dfrbp_1.

module sync_top (
    input  wire clk_a,
    input  wire clk_b,
    input  wire rst_n,
    input  wire in_clk_a,
    input  wire in_vclk,
    input  wire async_two,
    input  wire async_mixed,
    input  wire async_reset,
    input  wire async_fanout,
    input  wire async_open,
    input  wire async_lone,
    input  wire async_latch,
    input  wire async_nomodel,
    input  wire async_div2,
    input  wire async_infer,
    output wire two_out,
    output wire mixed_out,
    output wire cross_out,
    output wire vclk_out,
    output wire in_clk_a_out,
    output wire in_clk_a_thru,
    output wire reset_out,
    output wire fanout_out,
    output wire lone_out,
    output wire latch_out,
    output wire nomodel_out,
    output wire gen_out,
    output wire div2_out,
    output wire infer_out
);

    // input timed against clk_a, also the side input of every chain's downstream logic
    wire in_clk_a_q, in_clk_a_d0, in_clk_a_d1;
    sg13g2_dfrbp_1 u_in_clk_a (.CLK(clk_a), .D(in_clk_a), .RESET_B(1'b1), .Q(in_clk_a_q), .Q_N());

    sg13g2_inv_1   u_in_clk_a_down0 (.A(in_clk_a_q), .Y(in_clk_a_d0));
    sg13g2_nand2_1 u_in_clk_a_down1 (.A(in_clk_a_d0), .B(in_clk_a), .Y(in_clk_a_d1));
    sg13g2_xor2_1  u_in_clk_a_down2 (.A(in_clk_a_d1), .B(in_clk_a_q), .X(in_clk_a_out));

    // feed-through, buffered by the mapping
    assign in_clk_a_thru = in_clk_a;

    // two stages of sg13g2_dfrbp_1
    wire two_s0_q, two_s1_q, two_d0, two_d1;
    sg13g2_dfrbp_1 u_two_s0 (.CLK(clk_a), .D(async_two), .RESET_B(1'b1), .Q(two_s0_q), .Q_N());
    sg13g2_dfrbp_1 u_two_s1 (.CLK(clk_a), .D(two_s0_q), .RESET_B(1'b1), .Q(two_s1_q), .Q_N());

    sg13g2_inv_1   u_two_down0 (.A(two_s1_q), .Y(two_d0));
    sg13g2_nand2_1 u_two_down1 (.A(two_d0), .B(in_clk_a), .Y(two_d1));
    sg13g2_xor2_1  u_two_down2 (.A(two_d1), .B(two_s1_q), .X(two_out));

    // three stages, two flip-flop cells
    wire mixed_s0_q, mixed_s1_q, mixed_s2_q, mixed_d0, mixed_d1;
    sg13g2_dfrbp_1 u_mixed_s0 (.CLK(clk_a), .D(async_mixed), .RESET_B(1'b1), .Q(mixed_s0_q), .Q_N());
`ifdef SAMPLE_CELLS
    sg13g2_dfrbp_1 u_mixed_s1 (.CLK(clk_a), .D(mixed_s0_q), .RESET_B(1'b1), .Q(mixed_s1_q), .Q_N());
`else
    sg13g2_dfrbpq_1 u_mixed_s1 (.CLK(clk_a), .D(mixed_s0_q), .RESET_B(1'b1), .Q(mixed_s1_q));
`endif
    sg13g2_dfrbp_1 u_mixed_s2 (.CLK(clk_a), .D(mixed_s1_q), .RESET_B(1'b1), .Q(mixed_s2_q), .Q_N());

    sg13g2_inv_1   u_mixed_down0 (.A(mixed_s2_q), .Y(mixed_d0));
    sg13g2_nand2_1 u_mixed_down1 (.A(mixed_d0), .B(in_clk_a), .Y(mixed_d1));
    sg13g2_xor2_1  u_mixed_down2 (.A(mixed_d1), .B(mixed_s2_q), .X(mixed_out));

    // clk_b counter crossing into clk_a through a gate
    reg  [1:0] b_count;
    wire cross_gate, cross_s0_q, cross_s1_q, cross_d0, cross_d1;
    always @(posedge clk_b)
        b_count <= b_count + 2'd1;

    sg13g2_xor2_1  u_cross_gate (.A(b_count[0]), .B(b_count[1]), .X(cross_gate));
    sg13g2_dfrbp_1 u_cross_s0 (.CLK(clk_a), .D(cross_gate), .RESET_B(1'b1), .Q(cross_s0_q), .Q_N());
    sg13g2_dfrbp_1 u_cross_s1 (.CLK(clk_a), .D(cross_s0_q), .RESET_B(1'b1), .Q(cross_s1_q), .Q_N());

    sg13g2_inv_1   u_cross_down0 (.A(cross_s1_q), .Y(cross_d0));
    sg13g2_nand2_1 u_cross_down1 (.A(cross_d0), .B(in_clk_a), .Y(cross_d1));
    sg13g2_xor2_1  u_cross_down2 (.A(cross_d1), .B(cross_s1_q), .X(cross_out));

    // input delay on the virtual clock
    wire vclk_s0_q, vclk_s1_q, vclk_d0, vclk_d1;
    sg13g2_dfrbp_1 u_vclk_s0 (.CLK(clk_a), .D(in_vclk), .RESET_B(1'b1), .Q(vclk_s0_q), .Q_N());
    sg13g2_dfrbp_1 u_vclk_s1 (.CLK(clk_a), .D(vclk_s0_q), .RESET_B(1'b1), .Q(vclk_s1_q), .Q_N());

    sg13g2_inv_1   u_vclk_down0 (.A(vclk_s1_q), .Y(vclk_d0));
    sg13g2_nand2_1 u_vclk_down1 (.A(vclk_d0), .B(in_clk_a), .Y(vclk_d1));
    sg13g2_xor2_1  u_vclk_down2 (.A(vclk_d1), .B(vclk_s1_q), .X(vclk_out));

    // second stage with an active reset
    wire reset_s0_q, reset_s1_q, reset_d0, reset_d1;
    sg13g2_dfrbp_1 u_reset_s0 (.CLK(clk_a), .D(async_reset), .RESET_B(1'b1), .Q(reset_s0_q), .Q_N());
    sg13g2_dfrbp_1 u_reset_s1 (.CLK(clk_a), .D(reset_s0_q), .RESET_B(rst_n), .Q(reset_s1_q), .Q_N());

    sg13g2_inv_1   u_reset_down0 (.A(reset_s1_q), .Y(reset_d0));
    sg13g2_nand2_1 u_reset_down1 (.A(reset_d0), .B(in_clk_a), .Y(reset_d1));
    sg13g2_xor2_1  u_reset_down2 (.A(reset_d1), .B(reset_s1_q), .X(reset_out));

    // first stage whose Q also drives other logic
    wire fanout_s0_q, fanout_s1_q, fanout_tap, fanout_d0, fanout_d1;
    sg13g2_dfrbp_1 u_fanout_s0 (.CLK(clk_a), .D(async_fanout), .RESET_B(1'b1), .Q(fanout_s0_q), .Q_N());
    sg13g2_dfrbp_1 u_fanout_s1 (.CLK(clk_a), .D(fanout_s0_q), .RESET_B(1'b1), .Q(fanout_s1_q), .Q_N());
    sg13g2_inv_1   u_fanout_tap (.A(fanout_s0_q), .Y(fanout_tap));

    sg13g2_inv_1   u_fanout_down0 (.A(fanout_s1_q), .Y(fanout_d0));
    sg13g2_nand2_1 u_fanout_down1 (.A(fanout_d0), .B(fanout_tap), .Y(fanout_d1));
    sg13g2_xor2_1  u_fanout_down2 (.A(fanout_d1), .B(fanout_s1_q), .X(fanout_out));

    // chain whose output drives nothing, kept because Yosys removes cells without loads
    wire open_s0_q, open_s1_q;
    (* keep *)
    sg13g2_dfrbp_1 u_open_s0 (.CLK(clk_a), .D(async_open), .RESET_B(1'b1), .Q(open_s0_q), .Q_N());
    (* keep *)
    sg13g2_dfrbp_1 u_open_s1 (.CLK(clk_a), .D(open_s0_q), .RESET_B(1'b1), .Q(open_s1_q), .Q_N());

    // lone register, a candidate for --force
    wire lone_q, lone_d0, lone_d1;
    sg13g2_dfrbp_1 u_lone (.CLK(clk_a), .D(async_lone), .RESET_B(1'b1), .Q(lone_q), .Q_N());

    sg13g2_inv_1   u_lone_down0 (.A(lone_q), .Y(lone_d0));
    sg13g2_nand2_1 u_lone_down1 (.A(lone_d0), .B(in_clk_a), .Y(lone_d1));
    sg13g2_xor2_1  u_lone_down2 (.A(lone_d1), .B(lone_q), .X(lone_out));

    // latch first stage, open while clk_a is high
    wire latch_s0_q, latch_s1_q, latch_d0, latch_d1;
    sg13g2_dlhq_1  u_latch_s0 (.GATE(clk_a), .D(async_latch), .Q(latch_s0_q));
    sg13g2_dfrbp_1 u_latch_s1 (.CLK(clk_a), .D(latch_s0_q), .RESET_B(1'b1), .Q(latch_s1_q), .Q_N());

    sg13g2_inv_1   u_latch_down0 (.A(latch_s1_q), .Y(latch_d0));
    sg13g2_nand2_1 u_latch_down1 (.A(latch_d0), .B(in_clk_a), .Y(latch_d1));
    sg13g2_xor2_1  u_latch_down2 (.A(latch_d1), .B(latch_s1_q), .X(latch_out));

    // sg13g2_dfrbp_2 has no metastability model at typ
    wire nomodel_s0_q, nomodel_s1_q, nomodel_d0, nomodel_d1;
`ifdef SAMPLE_CELLS
    sg13g2_dfrbp_1 u_nomodel_s0 (.CLK(clk_a), .D(async_nomodel), .RESET_B(1'b1), .Q(nomodel_s0_q), .Q_N());
    sg13g2_dfrbp_1 u_nomodel_s1 (.CLK(clk_a), .D(nomodel_s0_q), .RESET_B(1'b1), .Q(nomodel_s1_q), .Q_N());
`else
    sg13g2_dfrbp_2 u_nomodel_s0 (.CLK(clk_a), .D(async_nomodel), .RESET_B(1'b1), .Q(nomodel_s0_q), .Q_N());
    sg13g2_dfrbp_2 u_nomodel_s1 (.CLK(clk_a), .D(nomodel_s0_q), .RESET_B(1'b1), .Q(nomodel_s1_q), .Q_N());
`endif

    sg13g2_inv_1   u_nomodel_down0 (.A(nomodel_s1_q), .Y(nomodel_d0));
    sg13g2_nand2_1 u_nomodel_down1 (.A(nomodel_d0), .B(in_clk_a), .Y(nomodel_d1));
    sg13g2_xor2_1  u_nomodel_down2 (.A(nomodel_d1), .B(nomodel_s1_q), .X(nomodel_out));

    // divide-by-2 of clk_a, the source of clk_div2
    wire clk_div2, div_n;
    sg13g2_dfrbp_1 u_div (.CLK(clk_a), .D(div_n), .RESET_B(1'b1), .Q(clk_div2), .Q_N(div_n));

    // clk_a register into clk_div2, one domain
    wire gen_src_q, gen_dst_q, gen_d0, gen_d1;
    sg13g2_dfrbp_1 u_gen_src (.CLK(clk_a), .D(in_clk_a_q), .RESET_B(1'b1), .Q(gen_src_q), .Q_N());
    sg13g2_dfrbp_1 u_gen_dst (.CLK(clk_div2), .D(gen_src_q), .RESET_B(1'b1), .Q(gen_dst_q), .Q_N());

    sg13g2_inv_1   u_gen_down0 (.A(gen_dst_q), .Y(gen_d0));
    sg13g2_nand2_1 u_gen_down1 (.A(gen_d0), .B(gen_src_q), .Y(gen_d1));
    sg13g2_xor2_1  u_gen_down2 (.A(gen_d1), .B(gen_dst_q), .X(gen_out));

    // two stages on clk_div2
    wire div2_s0_q, div2_s1_q, div2_d0, div2_d1;
    sg13g2_dfrbp_1 u_div2_s0 (.CLK(clk_div2), .D(async_div2), .RESET_B(1'b1), .Q(div2_s0_q), .Q_N());
    sg13g2_dfrbp_1 u_div2_s1 (.CLK(clk_div2), .D(div2_s0_q), .RESET_B(1'b1), .Q(div2_s1_q), .Q_N());

    sg13g2_inv_1   u_div2_down0 (.A(div2_s1_q), .Y(div2_d0));
    sg13g2_nand2_1 u_div2_down1 (.A(div2_d0), .B(gen_dst_q), .Y(div2_d1));
    sg13g2_xor2_1  u_div2_down2 (.A(div2_d1), .B(div2_s1_q), .X(div2_out));

    // two inferred stages, mapped by dfflibmap
    reg  infer_s0, infer_s1;
    wire infer_d0, infer_d1;
    always @(posedge clk_a) begin
        infer_s0 <= async_infer;
        infer_s1 <= infer_s0;
    end

    sg13g2_inv_1   u_infer_down0 (.A(infer_s1), .Y(infer_d0));
    sg13g2_nand2_1 u_infer_down1 (.A(infer_d0), .B(in_clk_a), .Y(infer_d1));
    sg13g2_xor2_1  u_infer_down2 (.A(infer_d1), .B(infer_s1), .X(infer_out));

endmodule
