module pair(a, y);
  input [1:0] a;
  wire [1:0] a;
  output [1:0] y;
  wire [1:0] y;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(a[0]),
    .Y(y[0])
  );
  sky130_fd_sc_hd__buf_1 _1_ (
    .A(a[1]),
    .X(y[1])
  );
endmodule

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
  wire [1:0] inverse;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .Y(_0_),
    .B(a[1]),
    .A(a[0])
  );
  sky130_fd_sc_hd__dfrtp_1 \state_reg[1]  (
    .RESET_B(a[0]),
    .Q(q),
    .D(1'h1),
    .CLK(clock)
  );
  pair decode (
    .a({ _0_, q }),
    .y(y)
  );
  sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
endmodule
