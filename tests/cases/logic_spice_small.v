/* Small gate netlist with a bus, an alias and a tie */

module small(clk, d, q, y);
  input clk;
  wire clk;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  wire \low[0] ;
  sky130_fd_sc_hd__dfxtp_1 _2_ (
    .CLK(clk),
    .D(d[1]),
    .Q(q[1])
  );
  sky130_fd_sc_hd__dfxtp_1 _3_ (
    .CLK(clk),
    .D(d[0]),
    .Q(\low[0] )
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(\low[0] ),
    .Y(_0_)
  );
  sky130_fd_sc_hd__conb_1 _5_ (
    .HI(_1_)
  );
  sky130_fd_sc_hd__nand2_1 _6_ (
    .A(_0_),
    .B(_1_),
    .Y(y)
  );
  assign q[0] = \low[0] ;
endmodule
