module ideal (a, y);
  input a;
  output y;

  ideal_buf u1 (.A(a), .Y(y));
endmodule
