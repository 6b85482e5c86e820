module top (a, y);
  input a;
  output y;
  inv u1 (.A(a), .Y(y));
endmodule
