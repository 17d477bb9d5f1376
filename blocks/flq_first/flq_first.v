// Dual-rail chains of the first-release QAPG cells among sg13g2_stdcell cells, the routed block of the first release.
module flq_first (d, q, valid, PC, PC_N, VST);
  input [3:0] d;
  output [3:0] q;
  output [3:0] valid;
  input PC, PC_N;
  inout VST;

  wire [3:0] a, a_n, s0, s0_n, s1, s1_n, s2, s2_n, s3, s3_n, s4, s4_n, s5, s5_n, s6, s6_n;

  // LANE 0
  sg13g2_buf_1 in_buf_0 (.A(d[0]), .X(a[0]));
  sg13g2_inv_1 in_inv_0 (.A(d[0]), .Y(a_n[0]));
  flq_bufp_1 p0_0 (.Y(s0[0]), .Y_N(s0_n[0]), .A(a[0]), .A_N(a_n[0]), .PC(PC), .PC_N(PC_N));
  flq_bufn_1 n0_0 (.Y(s1[0]), .Y_N(s1_n[0]), .A(s0[0]), .A_N(s0_n[0]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p1_0 (.Y(s2[0]), .Y_N(s2_n[0]), .A(s1[0]), .A_N(s1_n[0]), .PC(PC), .PC_N(PC_N));
  flq_xor2n_1 x0_0 (.Y(s3[0]), .Y_N(s3_n[0]), .A(s2[0]), .A_N(s2_n[0]), .B(s2[1]), .B_N(s2_n[1]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p2_0 (.Y(s4[0]), .Y_N(s4_n[0]), .A(s3[0]), .A_N(s3_n[0]), .PC(PC), .PC_N(PC_N));
  flq_and2n_1 g0_0 (.Y(s5[0]), .Y_N(s5_n[0]), .A(s4[0]), .A_N(s4_n[0]), .B(s4[3]), .B_N(s4_n[3]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p3_0 (.Y(s6[0]), .Y_N(s6_n[0]), .A(s5[0]), .A_N(s5_n[0]), .PC(PC), .PC_N(PC_N));
  sg13g2_buf_1 out_buf_0 (.A(s6[0]), .X(q[0]));
  sg13g2_xor2_1 check_0 (.A(s6[0]), .B(s6_n[0]), .X(valid[0]));
  flq_tap_1 tap_0 (.PC(PC), .PC_N(PC_N));

  // LANE 1
  sg13g2_buf_1 in_buf_1 (.A(d[1]), .X(a[1]));
  sg13g2_inv_1 in_inv_1 (.A(d[1]), .Y(a_n[1]));
  flq_bufp_1 p0_1 (.Y(s0[1]), .Y_N(s0_n[1]), .A(a[1]), .A_N(a_n[1]), .PC(PC), .PC_N(PC_N));
  flq_bufn_1 n0_1 (.Y(s1[1]), .Y_N(s1_n[1]), .A(s0[1]), .A_N(s0_n[1]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p1_1 (.Y(s2[1]), .Y_N(s2_n[1]), .A(s1[1]), .A_N(s1_n[1]), .PC(PC), .PC_N(PC_N));
  flq_xor2n_1 x0_1 (.Y(s3[1]), .Y_N(s3_n[1]), .A(s2[1]), .A_N(s2_n[1]), .B(s2[2]), .B_N(s2_n[2]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p2_1 (.Y(s4[1]), .Y_N(s4_n[1]), .A(s3[1]), .A_N(s3_n[1]), .PC(PC), .PC_N(PC_N));
  flq_and2n_1 g0_1 (.Y(s5[1]), .Y_N(s5_n[1]), .A(s4[1]), .A_N(s4_n[1]), .B(s4[0]), .B_N(s4_n[0]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p3_1 (.Y(s6[1]), .Y_N(s6_n[1]), .A(s5[1]), .A_N(s5_n[1]), .PC(PC), .PC_N(PC_N));
  sg13g2_buf_1 out_buf_1 (.A(s6[1]), .X(q[1]));
  sg13g2_xor2_1 check_1 (.A(s6[1]), .B(s6_n[1]), .X(valid[1]));
  flq_tap_1 tap_1 (.PC(PC), .PC_N(PC_N));

  // LANE 2
  sg13g2_buf_1 in_buf_2 (.A(d[2]), .X(a[2]));
  sg13g2_inv_1 in_inv_2 (.A(d[2]), .Y(a_n[2]));
  flq_bufp_1 p0_2 (.Y(s0[2]), .Y_N(s0_n[2]), .A(a[2]), .A_N(a_n[2]), .PC(PC), .PC_N(PC_N));
  flq_bufn_1 n0_2 (.Y(s1[2]), .Y_N(s1_n[2]), .A(s0[2]), .A_N(s0_n[2]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p1_2 (.Y(s2[2]), .Y_N(s2_n[2]), .A(s1[2]), .A_N(s1_n[2]), .PC(PC), .PC_N(PC_N));
  flq_xor2n_1 x0_2 (.Y(s3[2]), .Y_N(s3_n[2]), .A(s2[2]), .A_N(s2_n[2]), .B(s2[3]), .B_N(s2_n[3]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p2_2 (.Y(s4[2]), .Y_N(s4_n[2]), .A(s3[2]), .A_N(s3_n[2]), .PC(PC), .PC_N(PC_N));
  flq_and2n_1 g0_2 (.Y(s5[2]), .Y_N(s5_n[2]), .A(s4[2]), .A_N(s4_n[2]), .B(s4[1]), .B_N(s4_n[1]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p3_2 (.Y(s6[2]), .Y_N(s6_n[2]), .A(s5[2]), .A_N(s5_n[2]), .PC(PC), .PC_N(PC_N));
  sg13g2_buf_1 out_buf_2 (.A(s6[2]), .X(q[2]));
  sg13g2_xor2_1 check_2 (.A(s6[2]), .B(s6_n[2]), .X(valid[2]));
  flq_tap_1 tap_2 (.PC(PC), .PC_N(PC_N));

  // LANE 3
  sg13g2_buf_1 in_buf_3 (.A(d[3]), .X(a[3]));
  sg13g2_inv_1 in_inv_3 (.A(d[3]), .Y(a_n[3]));
  flq_bufp_1 p0_3 (.Y(s0[3]), .Y_N(s0_n[3]), .A(a[3]), .A_N(a_n[3]), .PC(PC), .PC_N(PC_N));
  flq_bufn_1 n0_3 (.Y(s1[3]), .Y_N(s1_n[3]), .A(s0[3]), .A_N(s0_n[3]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p1_3 (.Y(s2[3]), .Y_N(s2_n[3]), .A(s1[3]), .A_N(s1_n[3]), .PC(PC), .PC_N(PC_N));
  flq_xor2n_1 x0_3 (.Y(s3[3]), .Y_N(s3_n[3]), .A(s2[3]), .A_N(s2_n[3]), .B(s2[0]), .B_N(s2_n[0]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p2_3 (.Y(s4[3]), .Y_N(s4_n[3]), .A(s3[3]), .A_N(s3_n[3]), .PC(PC), .PC_N(PC_N));
  flq_and2n_1 g0_3 (.Y(s5[3]), .Y_N(s5_n[3]), .A(s4[3]), .A_N(s4_n[3]), .B(s4[2]), .B_N(s4_n[2]), .PC(PC), .PC_N(PC_N));
  flq_bufp_1 p3_3 (.Y(s6[3]), .Y_N(s6_n[3]), .A(s5[3]), .A_N(s5_n[3]), .PC(PC), .PC_N(PC_N));
  sg13g2_buf_1 out_buf_3 (.A(s6[3]), .X(q[3]));
  sg13g2_xor2_1 check_3 (.A(s6[3]), .B(s6_n[3]), .X(valid[3]));
  flq_tap_1 tap_3 (.PC(PC), .PC_N(PC_N));
endmodule
