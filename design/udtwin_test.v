// the small combinational design that is mapped to every written library and timed: each kind of
// twin on a path of its own, and a net with a large fanout
module udtwin_test (
  input  a, b, c, d, e, f, s, en_n,
  output y_mux, y_aoi, y_oai, y_nandb, z,
  output [7:0] y_fan
);
  wire n_sel;

  // an inverting mux
  assign y_mux = ~(s ? b : a);

  // and-or-invert and or-and-invert
  assign y_aoi = ~((a & b) | c);
  assign y_oai = ~((d | e) & f);

  // a NAND with one inverted input
  assign y_nandb = ~(~d & e & f);

  // one inverted net into eight outputs
  assign n_sel = ~(s ^ a);
  assign y_fan = {8{n_sel}} ^ {b, c, d, e, f, a, b, c};

  // the three-state buffer, instantiated where the library holds it
`ifdef UDTWIN_EBUFN
  `UDTWIN_EBUFN u_ebufn (.A(y_aoi), .TE_B(en_n), .Z(z));
`else
  assign z = en_n;
`endif
endmodule
