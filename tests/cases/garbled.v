module one(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a)
    .Y(y)
  );
endmodule
