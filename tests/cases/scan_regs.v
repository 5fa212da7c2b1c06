// scan_regs: a small scan register design for sign-off timing of zetherm's Liberty.
// Gate level, sg13g2_* cells, power pins omitted.
//   - three sg13g2_sdfbbp_1 scan flops chained si -> sff0 -> sff1 -> sff2 -> so, shift enable se
//   - a clock gate sg13g2_slgcp_1 (test pin se) making gclk for sg13g2_dfrbp_2 and sg13g2_dfrbpq_1
//   - a latch pair: sg13g2_dllrq_1 (open while clk is low) feeding sg13g2_dlhq_1 (open while high)
//   - sg13g2_nand2_1, sg13g2_inv_1, sg13g2_mux2_1 and sg13g2_buf_1 between them
module scan_regs (clk, rst_n, set_n, se, si, en, d0, d1, sel, q, so);
  input clk, rst_n, set_n, se, si, en, d0, d1, sel;
  output q, so;
  wire q0, q0_n, q1, q1_n, q2, q2_n, q3, so_n;
  wire n1, n2, n3, n4, n5, n6, ge_n, ge, gclk, l0, l1;

  // scan flop 0: functional data d0
  sg13g2_sdfbbp_1 u_sff0 (.CLK(clk), .D(d0), .SCD(si), .SCE(se), .RESET_B(rst_n), .SET_B(set_n), .Q(q0), .Q_N(q0_n));
  // flop -> gates -> flop: q0 -> nand -> inv -> mux -> sff1/D
  sg13g2_nand2_1 u_nand0 (.A(q0), .B(d1), .Y(n1));
  sg13g2_inv_1   u_inv0  (.A(n1), .Y(n2));
  sg13g2_mux2_1  u_mux0  (.A0(n2), .A1(q3), .S(sel), .X(n3));
  sg13g2_sdfbbp_1 u_sff1 (.CLK(clk), .D(n3), .SCD(q0), .SCE(se), .RESET_B(rst_n), .SET_B(set_n), .Q(q1), .Q_N(q1_n));

  // clock gate: enable = en & !q1, test enable = se
  sg13g2_nand2_1 u_nand1 (.A(en), .B(q1_n), .Y(ge_n));
  sg13g2_inv_1   u_inv1  (.A(ge_n), .Y(ge));
  sg13g2_slgcp_1 u_icg   (.CLK(clk), .GATE(ge), .SCE(se), .GCLK(gclk));

  // gated flops
  sg13g2_buf_1    u_buf0 (.A(q1), .X(n4));
  sg13g2_dfrbp_2  u_ff2  (.CLK(gclk), .D(n4), .RESET_B(rst_n), .Q(q2), .Q_N(q2_n));
  sg13g2_dfrbpq_1 u_ff3  (.CLK(gclk), .D(q2_n), .RESET_B(rst_n), .Q(q3));

  // latch pair: dllrq_1 open while clk is low, then dlhq_1 open while clk is high
  sg13g2_dllrq_1 u_lat0 (.GATE_N(clk), .D(q3), .RESET_B(rst_n), .Q(l0));
  sg13g2_dlhq_1  u_lat1 (.GATE(clk), .D(l0), .Q(l1));

  // latch -> gates -> scan flop 2
  sg13g2_nand2_1 u_nand2 (.A(l1), .B(q2), .Y(n5));
  sg13g2_inv_1   u_inv2  (.A(n5), .Y(n6));
  sg13g2_sdfbbp_1 u_sff2 (.CLK(clk), .D(n6), .SCD(q1), .SCE(se), .RESET_B(rst_n), .SET_B(set_n), .Q(so), .Q_N(so_n));

  sg13g2_buf_1 u_buf1 (.A(l1), .X(q));
endmodule
