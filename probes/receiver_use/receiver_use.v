// receiver_use: sky130 nand3b_1 u1 (B -> Y, A_N = 0 and C = 1 by set_case_analysis) drives net n1
// into inv_8 u2 pin A; u2 drives out. KIT is substituted by run.sh (hd or hdll).
module receiver_use (in, an, c, out);
  input in, an, c;
  output out;
  wire n1;
  sky130_fd_sc_KIT__nand3b_1 u1 (.A_N(an), .B(in), .C(c), .Y(n1));
  sky130_fd_sc_KIT__inv_8 u2 (.A(n1), .Y(out));
endmodule
