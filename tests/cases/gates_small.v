module sample(a, b, clk, rst_n, y, q);
  input a;
  wire a;
  input b;
  wire b;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output y;
  wire y;
  output q;
  wire q;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q),
    .RESET_B(rst_n)
  );
  assign y = _0_;
endmodule
