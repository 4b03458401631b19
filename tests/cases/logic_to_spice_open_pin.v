module tiny(a, y);
  input [1:0] a;
  output y;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a[0]),
    .Y(y)
  );
endmodule
