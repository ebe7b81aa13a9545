module one(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__buf_16 _1_ (
    .A(a),
    .X(y)
  );
endmodule
