module tiny(clock, a, y, q);
  input clock;
  wire clock;
  input [1:0] a;
  wire [1:0] a;
  output [2:1] y;
  wire [2:1] y;
  output q;
  wire q;
  wire _0_;
  wire [1:0] state;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .Y(_0_),
    .B(a[1]),
    .A(a[0])
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .Y(y[1]),
    .A(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \state_reg[1]  (
    .RESET_B(a[0]),
    .Q(state[1]),
    .D(1'h1),
    .CLK(clock)
  );
  sky130_fd_sc_hd__buf_1 _3_ (
    .X(y[2]),
    .A(state[1])
  );
  assign q = state[1];
endmodule
