module cone(clock, a, z, q);
  input clock;
  wire clock;
  input [1:0] a;
  wire [1:0] a;
  output z;
  wire z;
  output q;
  wire q;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .Y(_0_),
    .B(a[1]),
    .A(a[0])
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .Y(z),
    .A(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .RESET_B(a[0]),
    .Q(q),
    .D(z),
    .CLK(clock)
  );
endmodule
