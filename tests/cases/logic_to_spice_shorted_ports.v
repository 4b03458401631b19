module tiny(a, y);
  input a;
  output [1:0] y;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(y[0])
  );
  assign y[1] = y[0];
endmodule
