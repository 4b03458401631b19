module tiny(y);
  output [1:0] y;
  wire low;
  assign low = 1'b0;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(low),
    .Y(y[0])
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(1'h1),
    .Y(y[1])
  );
endmodule
