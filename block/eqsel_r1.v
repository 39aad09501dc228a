// Release-one demo block, an 8-bit equality-and-select datapath of the first four brdyn cells.
module eqsel_r1 (CLK, a, b, p, q, y, eq, done);
  input CLK;
  input [7:0] a;
  input [7:0] b;
  input [7:0] p;
  input [7:0] q;
  output [7:0] y;
  output eq;
  output done;

  wire [7:0] a_held, b_held, p_held, q_held;  // input latch outputs
  wire [7:0] a_n, b_n;                        // static complements
  wire [7:0] a_h, a_l, b_h, b_l, p_h, q_h;    // domino rails
  wire [7:0] both_high, both_low, a_above, a_below;
  wire [7:0] eq_bit, ne_bit;
  wire [3:0] eq_pair, ne_pair;
  wire [1:0] eq_quad, ne_quad;
  wire eq_all, ne_all;
  wire eq_n, ne_n, eq_sel, ne_sel;
  wire [7:0] take_p, take_q, y_domino;
  wire done_domino;

  // INPUT LATCHES
  // The kit has no low-enable latch without a reset, so RESET_B is tied high.
  sg13g2_dllrq_1 latch_a0 (.D(a[0]), .GATE_N(CLK), .RESET_B(1'b1), .Q(a_held[0]));
  sg13g2_dllrq_1 latch_a1 (.D(a[1]), .GATE_N(CLK), .RESET_B(1'b1), .Q(a_held[1]));
  sg13g2_dllrq_1 latch_a2 (.D(a[2]), .GATE_N(CLK), .RESET_B(1'b1), .Q(a_held[2]));
  sg13g2_dllrq_1 latch_a3 (.D(a[3]), .GATE_N(CLK), .RESET_B(1'b1), .Q(a_held[3]));
  sg13g2_dllrq_1 latch_a4 (.D(a[4]), .GATE_N(CLK), .RESET_B(1'b1), .Q(a_held[4]));
  sg13g2_dllrq_1 latch_a5 (.D(a[5]), .GATE_N(CLK), .RESET_B(1'b1), .Q(a_held[5]));
  sg13g2_dllrq_1 latch_a6 (.D(a[6]), .GATE_N(CLK), .RESET_B(1'b1), .Q(a_held[6]));
  sg13g2_dllrq_1 latch_a7 (.D(a[7]), .GATE_N(CLK), .RESET_B(1'b1), .Q(a_held[7]));

  sg13g2_dllrq_1 latch_b0 (.D(b[0]), .GATE_N(CLK), .RESET_B(1'b1), .Q(b_held[0]));
  sg13g2_dllrq_1 latch_b1 (.D(b[1]), .GATE_N(CLK), .RESET_B(1'b1), .Q(b_held[1]));
  sg13g2_dllrq_1 latch_b2 (.D(b[2]), .GATE_N(CLK), .RESET_B(1'b1), .Q(b_held[2]));
  sg13g2_dllrq_1 latch_b3 (.D(b[3]), .GATE_N(CLK), .RESET_B(1'b1), .Q(b_held[3]));
  sg13g2_dllrq_1 latch_b4 (.D(b[4]), .GATE_N(CLK), .RESET_B(1'b1), .Q(b_held[4]));
  sg13g2_dllrq_1 latch_b5 (.D(b[5]), .GATE_N(CLK), .RESET_B(1'b1), .Q(b_held[5]));
  sg13g2_dllrq_1 latch_b6 (.D(b[6]), .GATE_N(CLK), .RESET_B(1'b1), .Q(b_held[6]));
  sg13g2_dllrq_1 latch_b7 (.D(b[7]), .GATE_N(CLK), .RESET_B(1'b1), .Q(b_held[7]));

  sg13g2_dllrq_1 latch_p0 (.D(p[0]), .GATE_N(CLK), .RESET_B(1'b1), .Q(p_held[0]));
  sg13g2_dllrq_1 latch_p1 (.D(p[1]), .GATE_N(CLK), .RESET_B(1'b1), .Q(p_held[1]));
  sg13g2_dllrq_1 latch_p2 (.D(p[2]), .GATE_N(CLK), .RESET_B(1'b1), .Q(p_held[2]));
  sg13g2_dllrq_1 latch_p3 (.D(p[3]), .GATE_N(CLK), .RESET_B(1'b1), .Q(p_held[3]));
  sg13g2_dllrq_1 latch_p4 (.D(p[4]), .GATE_N(CLK), .RESET_B(1'b1), .Q(p_held[4]));
  sg13g2_dllrq_1 latch_p5 (.D(p[5]), .GATE_N(CLK), .RESET_B(1'b1), .Q(p_held[5]));
  sg13g2_dllrq_1 latch_p6 (.D(p[6]), .GATE_N(CLK), .RESET_B(1'b1), .Q(p_held[6]));
  sg13g2_dllrq_1 latch_p7 (.D(p[7]), .GATE_N(CLK), .RESET_B(1'b1), .Q(p_held[7]));

  sg13g2_dllrq_1 latch_q0 (.D(q[0]), .GATE_N(CLK), .RESET_B(1'b1), .Q(q_held[0]));
  sg13g2_dllrq_1 latch_q1 (.D(q[1]), .GATE_N(CLK), .RESET_B(1'b1), .Q(q_held[1]));
  sg13g2_dllrq_1 latch_q2 (.D(q[2]), .GATE_N(CLK), .RESET_B(1'b1), .Q(q_held[2]));
  sg13g2_dllrq_1 latch_q3 (.D(q[3]), .GATE_N(CLK), .RESET_B(1'b1), .Q(q_held[3]));
  sg13g2_dllrq_1 latch_q4 (.D(q[4]), .GATE_N(CLK), .RESET_B(1'b1), .Q(q_held[4]));
  sg13g2_dllrq_1 latch_q5 (.D(q[5]), .GATE_N(CLK), .RESET_B(1'b1), .Q(q_held[5]));
  sg13g2_dllrq_1 latch_q6 (.D(q[6]), .GATE_N(CLK), .RESET_B(1'b1), .Q(q_held[6]));
  sg13g2_dllrq_1 latch_q7 (.D(q[7]), .GATE_N(CLK), .RESET_B(1'b1), .Q(q_held[7]));

  // COMPLEMENTS
  br_hsinv_1 invert_a0 (.A(a_held[0]), .Y(a_n[0]));
  br_hsinv_1 invert_a1 (.A(a_held[1]), .Y(a_n[1]));
  br_hsinv_1 invert_a2 (.A(a_held[2]), .Y(a_n[2]));
  br_hsinv_1 invert_a3 (.A(a_held[3]), .Y(a_n[3]));
  br_hsinv_1 invert_a4 (.A(a_held[4]), .Y(a_n[4]));
  br_hsinv_1 invert_a5 (.A(a_held[5]), .Y(a_n[5]));
  br_hsinv_1 invert_a6 (.A(a_held[6]), .Y(a_n[6]));
  br_hsinv_1 invert_a7 (.A(a_held[7]), .Y(a_n[7]));

  br_hsinv_1 invert_b0 (.A(b_held[0]), .Y(b_n[0]));
  br_hsinv_1 invert_b1 (.A(b_held[1]), .Y(b_n[1]));
  br_hsinv_1 invert_b2 (.A(b_held[2]), .Y(b_n[2]));
  br_hsinv_1 invert_b3 (.A(b_held[3]), .Y(b_n[3]));
  br_hsinv_1 invert_b4 (.A(b_held[4]), .Y(b_n[4]));
  br_hsinv_1 invert_b5 (.A(b_held[5]), .Y(b_n[5]));
  br_hsinv_1 invert_b6 (.A(b_held[6]), .Y(b_n[6]));
  br_hsinv_1 invert_b7 (.A(b_held[7]), .Y(b_n[7]));

  // DUAL-RAIL INPUTS
  br_dbuf_f1 rail_ah0 (.A(a_held[0]), .CLK(CLK), .Y(a_h[0]));
  br_dbuf_f1 rail_al0 (.A(a_n[0]), .CLK(CLK), .Y(a_l[0]));
  br_dbuf_f1 rail_ah1 (.A(a_held[1]), .CLK(CLK), .Y(a_h[1]));
  br_dbuf_f1 rail_al1 (.A(a_n[1]), .CLK(CLK), .Y(a_l[1]));
  br_dbuf_f1 rail_ah2 (.A(a_held[2]), .CLK(CLK), .Y(a_h[2]));
  br_dbuf_f1 rail_al2 (.A(a_n[2]), .CLK(CLK), .Y(a_l[2]));
  br_dbuf_f1 rail_ah3 (.A(a_held[3]), .CLK(CLK), .Y(a_h[3]));
  br_dbuf_f1 rail_al3 (.A(a_n[3]), .CLK(CLK), .Y(a_l[3]));
  br_dbuf_f1 rail_ah4 (.A(a_held[4]), .CLK(CLK), .Y(a_h[4]));
  br_dbuf_f1 rail_al4 (.A(a_n[4]), .CLK(CLK), .Y(a_l[4]));
  br_dbuf_f1 rail_ah5 (.A(a_held[5]), .CLK(CLK), .Y(a_h[5]));
  br_dbuf_f1 rail_al5 (.A(a_n[5]), .CLK(CLK), .Y(a_l[5]));
  br_dbuf_f1 rail_ah6 (.A(a_held[6]), .CLK(CLK), .Y(a_h[6]));
  br_dbuf_f1 rail_al6 (.A(a_n[6]), .CLK(CLK), .Y(a_l[6]));
  br_dbuf_f1 rail_ah7 (.A(a_held[7]), .CLK(CLK), .Y(a_h[7]));
  br_dbuf_f1 rail_al7 (.A(a_n[7]), .CLK(CLK), .Y(a_l[7]));

  br_dbuf_f1 rail_bh0 (.A(b_held[0]), .CLK(CLK), .Y(b_h[0]));
  br_dbuf_f1 rail_bl0 (.A(b_n[0]), .CLK(CLK), .Y(b_l[0]));
  br_dbuf_f1 rail_bh1 (.A(b_held[1]), .CLK(CLK), .Y(b_h[1]));
  br_dbuf_f1 rail_bl1 (.A(b_n[1]), .CLK(CLK), .Y(b_l[1]));
  br_dbuf_f1 rail_bh2 (.A(b_held[2]), .CLK(CLK), .Y(b_h[2]));
  br_dbuf_f1 rail_bl2 (.A(b_n[2]), .CLK(CLK), .Y(b_l[2]));
  br_dbuf_f1 rail_bh3 (.A(b_held[3]), .CLK(CLK), .Y(b_h[3]));
  br_dbuf_f1 rail_bl3 (.A(b_n[3]), .CLK(CLK), .Y(b_l[3]));
  br_dbuf_f1 rail_bh4 (.A(b_held[4]), .CLK(CLK), .Y(b_h[4]));
  br_dbuf_f1 rail_bl4 (.A(b_n[4]), .CLK(CLK), .Y(b_l[4]));
  br_dbuf_f1 rail_bh5 (.A(b_held[5]), .CLK(CLK), .Y(b_h[5]));
  br_dbuf_f1 rail_bl5 (.A(b_n[5]), .CLK(CLK), .Y(b_l[5]));
  br_dbuf_f1 rail_bh6 (.A(b_held[6]), .CLK(CLK), .Y(b_h[6]));
  br_dbuf_f1 rail_bl6 (.A(b_n[6]), .CLK(CLK), .Y(b_l[6]));
  br_dbuf_f1 rail_bh7 (.A(b_held[7]), .CLK(CLK), .Y(b_h[7]));
  br_dbuf_f1 rail_bl7 (.A(b_n[7]), .CLK(CLK), .Y(b_l[7]));

  br_dbuf_f1 rail_p0 (.A(p_held[0]), .CLK(CLK), .Y(p_h[0]));
  br_dbuf_f1 rail_p1 (.A(p_held[1]), .CLK(CLK), .Y(p_h[1]));
  br_dbuf_f1 rail_p2 (.A(p_held[2]), .CLK(CLK), .Y(p_h[2]));
  br_dbuf_f1 rail_p3 (.A(p_held[3]), .CLK(CLK), .Y(p_h[3]));
  br_dbuf_f1 rail_p4 (.A(p_held[4]), .CLK(CLK), .Y(p_h[4]));
  br_dbuf_f1 rail_p5 (.A(p_held[5]), .CLK(CLK), .Y(p_h[5]));
  br_dbuf_f1 rail_p6 (.A(p_held[6]), .CLK(CLK), .Y(p_h[6]));
  br_dbuf_f1 rail_p7 (.A(p_held[7]), .CLK(CLK), .Y(p_h[7]));

  br_dbuf_f1 rail_q0 (.A(q_held[0]), .CLK(CLK), .Y(q_h[0]));
  br_dbuf_f1 rail_q1 (.A(q_held[1]), .CLK(CLK), .Y(q_h[1]));
  br_dbuf_f1 rail_q2 (.A(q_held[2]), .CLK(CLK), .Y(q_h[2]));
  br_dbuf_f1 rail_q3 (.A(q_held[3]), .CLK(CLK), .Y(q_h[3]));
  br_dbuf_f1 rail_q4 (.A(q_held[4]), .CLK(CLK), .Y(q_h[4]));
  br_dbuf_f1 rail_q5 (.A(q_held[5]), .CLK(CLK), .Y(q_h[5]));
  br_dbuf_f1 rail_q6 (.A(q_held[6]), .CLK(CLK), .Y(q_h[6]));
  br_dbuf_f1 rail_q7 (.A(q_held[7]), .CLK(CLK), .Y(q_h[7]));

  // BIT EQUALITY
  br_dand2_f1 same_high0 (.A(a_h[0]), .B(b_h[0]), .CLK(CLK), .Y(both_high[0]));
  br_dand2_f1 same_low0 (.A(a_l[0]), .B(b_l[0]), .CLK(CLK), .Y(both_low[0]));
  br_dor2_f1 same0 (.A(both_high[0]), .B(both_low[0]), .CLK(CLK), .Y(eq_bit[0]));
  br_dand2_f1 above0 (.A(a_h[0]), .B(b_l[0]), .CLK(CLK), .Y(a_above[0]));
  br_dand2_f1 below0 (.A(a_l[0]), .B(b_h[0]), .CLK(CLK), .Y(a_below[0]));
  br_dor2_f1 differ0 (.A(a_above[0]), .B(a_below[0]), .CLK(CLK), .Y(ne_bit[0]));

  br_dand2_f1 same_high1 (.A(a_h[1]), .B(b_h[1]), .CLK(CLK), .Y(both_high[1]));
  br_dand2_f1 same_low1 (.A(a_l[1]), .B(b_l[1]), .CLK(CLK), .Y(both_low[1]));
  br_dor2_f1 same1 (.A(both_high[1]), .B(both_low[1]), .CLK(CLK), .Y(eq_bit[1]));
  br_dand2_f1 above1 (.A(a_h[1]), .B(b_l[1]), .CLK(CLK), .Y(a_above[1]));
  br_dand2_f1 below1 (.A(a_l[1]), .B(b_h[1]), .CLK(CLK), .Y(a_below[1]));
  br_dor2_f1 differ1 (.A(a_above[1]), .B(a_below[1]), .CLK(CLK), .Y(ne_bit[1]));

  br_dand2_f1 same_high2 (.A(a_h[2]), .B(b_h[2]), .CLK(CLK), .Y(both_high[2]));
  br_dand2_f1 same_low2 (.A(a_l[2]), .B(b_l[2]), .CLK(CLK), .Y(both_low[2]));
  br_dor2_f1 same2 (.A(both_high[2]), .B(both_low[2]), .CLK(CLK), .Y(eq_bit[2]));
  br_dand2_f1 above2 (.A(a_h[2]), .B(b_l[2]), .CLK(CLK), .Y(a_above[2]));
  br_dand2_f1 below2 (.A(a_l[2]), .B(b_h[2]), .CLK(CLK), .Y(a_below[2]));
  br_dor2_f1 differ2 (.A(a_above[2]), .B(a_below[2]), .CLK(CLK), .Y(ne_bit[2]));

  br_dand2_f1 same_high3 (.A(a_h[3]), .B(b_h[3]), .CLK(CLK), .Y(both_high[3]));
  br_dand2_f1 same_low3 (.A(a_l[3]), .B(b_l[3]), .CLK(CLK), .Y(both_low[3]));
  br_dor2_f1 same3 (.A(both_high[3]), .B(both_low[3]), .CLK(CLK), .Y(eq_bit[3]));
  br_dand2_f1 above3 (.A(a_h[3]), .B(b_l[3]), .CLK(CLK), .Y(a_above[3]));
  br_dand2_f1 below3 (.A(a_l[3]), .B(b_h[3]), .CLK(CLK), .Y(a_below[3]));
  br_dor2_f1 differ3 (.A(a_above[3]), .B(a_below[3]), .CLK(CLK), .Y(ne_bit[3]));

  br_dand2_f1 same_high4 (.A(a_h[4]), .B(b_h[4]), .CLK(CLK), .Y(both_high[4]));
  br_dand2_f1 same_low4 (.A(a_l[4]), .B(b_l[4]), .CLK(CLK), .Y(both_low[4]));
  br_dor2_f1 same4 (.A(both_high[4]), .B(both_low[4]), .CLK(CLK), .Y(eq_bit[4]));
  br_dand2_f1 above4 (.A(a_h[4]), .B(b_l[4]), .CLK(CLK), .Y(a_above[4]));
  br_dand2_f1 below4 (.A(a_l[4]), .B(b_h[4]), .CLK(CLK), .Y(a_below[4]));
  br_dor2_f1 differ4 (.A(a_above[4]), .B(a_below[4]), .CLK(CLK), .Y(ne_bit[4]));

  br_dand2_f1 same_high5 (.A(a_h[5]), .B(b_h[5]), .CLK(CLK), .Y(both_high[5]));
  br_dand2_f1 same_low5 (.A(a_l[5]), .B(b_l[5]), .CLK(CLK), .Y(both_low[5]));
  br_dor2_f1 same5 (.A(both_high[5]), .B(both_low[5]), .CLK(CLK), .Y(eq_bit[5]));
  br_dand2_f1 above5 (.A(a_h[5]), .B(b_l[5]), .CLK(CLK), .Y(a_above[5]));
  br_dand2_f1 below5 (.A(a_l[5]), .B(b_h[5]), .CLK(CLK), .Y(a_below[5]));
  br_dor2_f1 differ5 (.A(a_above[5]), .B(a_below[5]), .CLK(CLK), .Y(ne_bit[5]));

  br_dand2_f1 same_high6 (.A(a_h[6]), .B(b_h[6]), .CLK(CLK), .Y(both_high[6]));
  br_dand2_f1 same_low6 (.A(a_l[6]), .B(b_l[6]), .CLK(CLK), .Y(both_low[6]));
  br_dor2_f1 same6 (.A(both_high[6]), .B(both_low[6]), .CLK(CLK), .Y(eq_bit[6]));
  br_dand2_f1 above6 (.A(a_h[6]), .B(b_l[6]), .CLK(CLK), .Y(a_above[6]));
  br_dand2_f1 below6 (.A(a_l[6]), .B(b_h[6]), .CLK(CLK), .Y(a_below[6]));
  br_dor2_f1 differ6 (.A(a_above[6]), .B(a_below[6]), .CLK(CLK), .Y(ne_bit[6]));

  br_dand2_f1 same_high7 (.A(a_h[7]), .B(b_h[7]), .CLK(CLK), .Y(both_high[7]));
  br_dand2_f1 same_low7 (.A(a_l[7]), .B(b_l[7]), .CLK(CLK), .Y(both_low[7]));
  br_dor2_f1 same7 (.A(both_high[7]), .B(both_low[7]), .CLK(CLK), .Y(eq_bit[7]));
  br_dand2_f1 above7 (.A(a_h[7]), .B(b_l[7]), .CLK(CLK), .Y(a_above[7]));
  br_dand2_f1 below7 (.A(a_l[7]), .B(b_h[7]), .CLK(CLK), .Y(a_below[7]));
  br_dor2_f1 differ7 (.A(a_above[7]), .B(a_below[7]), .CLK(CLK), .Y(ne_bit[7]));

  // AND TREE
  br_dand2_f1 same_pair0 (.A(eq_bit[0]), .B(eq_bit[1]), .CLK(CLK), .Y(eq_pair[0]));
  br_dand2_f1 same_pair1 (.A(eq_bit[2]), .B(eq_bit[3]), .CLK(CLK), .Y(eq_pair[1]));
  br_dand2_f1 same_pair2 (.A(eq_bit[4]), .B(eq_bit[5]), .CLK(CLK), .Y(eq_pair[2]));
  br_dand2_f1 same_pair3 (.A(eq_bit[6]), .B(eq_bit[7]), .CLK(CLK), .Y(eq_pair[3]));
  br_dand2_f1 same_quad0 (.A(eq_pair[0]), .B(eq_pair[1]), .CLK(CLK), .Y(eq_quad[0]));
  br_dand2_f1 same_quad1 (.A(eq_pair[2]), .B(eq_pair[3]), .CLK(CLK), .Y(eq_quad[1]));
  br_dand2_f1 same_all (.A(eq_quad[0]), .B(eq_quad[1]), .CLK(CLK), .Y(eq_all));

  // OR TREE
  br_dor2_f1 differ_pair0 (.A(ne_bit[0]), .B(ne_bit[1]), .CLK(CLK), .Y(ne_pair[0]));
  br_dor2_f1 differ_pair1 (.A(ne_bit[2]), .B(ne_bit[3]), .CLK(CLK), .Y(ne_pair[1]));
  br_dor2_f1 differ_pair2 (.A(ne_bit[4]), .B(ne_bit[5]), .CLK(CLK), .Y(ne_pair[2]));
  br_dor2_f1 differ_pair3 (.A(ne_bit[6]), .B(ne_bit[7]), .CLK(CLK), .Y(ne_pair[3]));
  br_dor2_f1 differ_quad0 (.A(ne_pair[0]), .B(ne_pair[1]), .CLK(CLK), .Y(ne_quad[0]));
  br_dor2_f1 differ_quad1 (.A(ne_pair[2]), .B(ne_pair[3]), .CLK(CLK), .Y(ne_quad[1]));
  br_dor2_f1 differ_all (.A(ne_quad[0]), .B(ne_quad[1]), .CLK(CLK), .Y(ne_all));

  // SELECT BUFFER
  // Two inversions, so that each select still only rises in evaluate.
  sg13g2_inv_1 buffer_eq_kit (.A(eq_all), .Y(eq_n));
  br_hsinv_1 buffer_eq_skewed (.A(eq_n), .Y(eq_sel));
  sg13g2_inv_1 buffer_ne_kit (.A(ne_all), .Y(ne_n));
  br_hsinv_1 buffer_ne_skewed (.A(ne_n), .Y(ne_sel));

  // SELECT
  br_dand2_f1 take_p0 (.A(eq_sel), .B(p_h[0]), .CLK(CLK), .Y(take_p[0]));
  br_dand2_f1 take_q0 (.A(ne_sel), .B(q_h[0]), .CLK(CLK), .Y(take_q[0]));
  br_dor2_f1 choose0 (.A(take_p[0]), .B(take_q[0]), .CLK(CLK), .Y(y_domino[0]));

  br_dand2_f1 take_p1 (.A(eq_sel), .B(p_h[1]), .CLK(CLK), .Y(take_p[1]));
  br_dand2_f1 take_q1 (.A(ne_sel), .B(q_h[1]), .CLK(CLK), .Y(take_q[1]));
  br_dor2_f1 choose1 (.A(take_p[1]), .B(take_q[1]), .CLK(CLK), .Y(y_domino[1]));

  br_dand2_f1 take_p2 (.A(eq_sel), .B(p_h[2]), .CLK(CLK), .Y(take_p[2]));
  br_dand2_f1 take_q2 (.A(ne_sel), .B(q_h[2]), .CLK(CLK), .Y(take_q[2]));
  br_dor2_f1 choose2 (.A(take_p[2]), .B(take_q[2]), .CLK(CLK), .Y(y_domino[2]));

  br_dand2_f1 take_p3 (.A(eq_sel), .B(p_h[3]), .CLK(CLK), .Y(take_p[3]));
  br_dand2_f1 take_q3 (.A(ne_sel), .B(q_h[3]), .CLK(CLK), .Y(take_q[3]));
  br_dor2_f1 choose3 (.A(take_p[3]), .B(take_q[3]), .CLK(CLK), .Y(y_domino[3]));

  br_dand2_f1 take_p4 (.A(eq_sel), .B(p_h[4]), .CLK(CLK), .Y(take_p[4]));
  br_dand2_f1 take_q4 (.A(ne_sel), .B(q_h[4]), .CLK(CLK), .Y(take_q[4]));
  br_dor2_f1 choose4 (.A(take_p[4]), .B(take_q[4]), .CLK(CLK), .Y(y_domino[4]));

  br_dand2_f1 take_p5 (.A(eq_sel), .B(p_h[5]), .CLK(CLK), .Y(take_p[5]));
  br_dand2_f1 take_q5 (.A(ne_sel), .B(q_h[5]), .CLK(CLK), .Y(take_q[5]));
  br_dor2_f1 choose5 (.A(take_p[5]), .B(take_q[5]), .CLK(CLK), .Y(y_domino[5]));

  br_dand2_f1 take_p6 (.A(eq_sel), .B(p_h[6]), .CLK(CLK), .Y(take_p[6]));
  br_dand2_f1 take_q6 (.A(ne_sel), .B(q_h[6]), .CLK(CLK), .Y(take_q[6]));
  br_dor2_f1 choose6 (.A(take_p[6]), .B(take_q[6]), .CLK(CLK), .Y(y_domino[6]));

  br_dand2_f1 take_p7 (.A(eq_sel), .B(p_h[7]), .CLK(CLK), .Y(take_p[7]));
  br_dand2_f1 take_q7 (.A(ne_sel), .B(q_h[7]), .CLK(CLK), .Y(take_q[7]));
  br_dor2_f1 choose7 (.A(take_p[7]), .B(take_q[7]), .CLK(CLK), .Y(y_domino[7]));

  // DONE
  br_dor2_f1 complete (.A(eq_all), .B(ne_all), .CLK(CLK), .Y(done_domino));

  // OUTPUT LATCHES
  sg13g2_dlhq_1 latch_y0 (.D(y_domino[0]), .GATE(CLK), .Q(y[0]));
  sg13g2_dlhq_1 latch_y1 (.D(y_domino[1]), .GATE(CLK), .Q(y[1]));
  sg13g2_dlhq_1 latch_y2 (.D(y_domino[2]), .GATE(CLK), .Q(y[2]));
  sg13g2_dlhq_1 latch_y3 (.D(y_domino[3]), .GATE(CLK), .Q(y[3]));
  sg13g2_dlhq_1 latch_y4 (.D(y_domino[4]), .GATE(CLK), .Q(y[4]));
  sg13g2_dlhq_1 latch_y5 (.D(y_domino[5]), .GATE(CLK), .Q(y[5]));
  sg13g2_dlhq_1 latch_y6 (.D(y_domino[6]), .GATE(CLK), .Q(y[6]));
  sg13g2_dlhq_1 latch_y7 (.D(y_domino[7]), .GATE(CLK), .Q(y[7]));
  sg13g2_dlhq_1 latch_eq (.D(eq_all), .GATE(CLK), .Q(eq));
  sg13g2_dlhq_1 latch_done (.D(done_domino), .GATE(CLK), .Q(done));
endmodule
