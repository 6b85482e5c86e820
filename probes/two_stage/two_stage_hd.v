// two_stage (hd): stage 1 sky130_fd_sc_hd__inv_8 drives net n1 (lumped C1 on the net) and
// stage 2 sky130_fd_sc_hd__nand3b_1 input B; A_N=0 and C=1 come from set_case_analysis; out carries C2.
module two_stage (in, an, c, out);
  input in, an, c;
  output out;
  wire n1;
  sky130_fd_sc_hd__inv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand3b_1 u2 (.A_N(an), .B(n1), .C(c), .Y(out));
endmodule
