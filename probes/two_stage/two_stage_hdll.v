// two_stage_hdll: stage 1 sky130_fd_sc_hdll__inv_8 drives net n1 (port mid carries the lumped load C1)
// and stage 2 sky130_fd_sc_hdll__nand3b_1 input B (A_N=0, C=1 by set_case_analysis); out carries C2.
module two_stage (in, an, c, mid, out);
  input in, an, c;
  output mid, out;
  wire n1;
  sky130_fd_sc_hdll__inv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hdll__nand3b_1 u2 (.A_N(an), .B(n1), .C(c), .Y(out));
  assign mid = n1;
endmodule
