// Hand-written gate netlist for the converter tests
module small(clk, \reset.n , data, y, tied);
  input clk;
  wire clk;
  input \reset.n ;
  wire \reset.n ;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] y;
  wire [1:0] y;
  output tied;
  wire tied;
  wire _0_;
  wire \u_count.q ;
  wire one;
  wire [1:0] pair;
  sky130_fd_sc_hd__inv_1 _1_ (
    .Y(_0_),
    .A(pair[1])
  );
  sky130_fd_sc_hd__dfrtp_1 \u_count.flop  (
    .Q(\u_count.q ),
    .RESET_B(\reset.n ),
    .D(_0_),
    .CLK(clk)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(data[0]),
    .B(1'b1),
    .Y(y[0])
  );
  /* only LO is used */
  sky130_fd_sc_hd__conb_1 _3_ (
    .LO(tied)
  );
  sky130_fd_sc_hd__and2_1 _4_ (.A(one), .B(\u_count.q ), .X(y[1]));
  assign one = 1'h1;
  assign pair = { data[1], _0_ };
endmodule
