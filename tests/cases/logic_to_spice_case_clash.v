module tiny(a, y);
  input a;
  output y;
  wire N1;
  wire n1;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(N1)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(N1),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(n1),
    .Y(y)
  );
endmodule
