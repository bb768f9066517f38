module gate_small(CLK, RST_N, BUS, Y, Q);
  input CLK;
  input RST_N;
  input [1:0] BUS;
  output Y;
  output [1:0] Q;
  wire \stage.a ;
  wire spare;

  sg13g2_nand2_1 u_nand (
    .A(BUS[0]),
    .B(BUS[1]),
    .Y(\stage.a )
  );
  sg13g2_dfrbpq_1 u_flop (
    .RESET_B(1'h1),
    .Q(Q[0]),
    .D(\stage.a ),
    .CLK(CLK)
  );
  sg13g2_and2_1 u_and (
    .X(Q[1]),
    .B(RST_N),
    .A(\stage.a )
  );
  sg13g2_inv_7 u_inv (
    .Y(spare),
    .A(Q[1])
  );
  assign Y = spare;
endmodule
