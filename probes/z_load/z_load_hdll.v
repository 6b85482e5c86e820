// z_load (hdll): one sky130_fd_sc_hdll__ebufn_2, enabled by TE_B tied low, drives port z.
module z_load (a, z);
  input a;
  output z;
  sky130_fd_sc_hdll__ebufn_2 u1 (.A(a), .TE_B(1'b0), .Z(z));
endmodule
