module gates(a, b, y);
  input [2:0] a;
  input [2:0] b;
  output [4:0] y;
  sg13g2_nand2_1 _0_ (.A(a[0]), .B(b[0]), .Y(y[0]));
  sg13g2_nand2_1 _1_ (.A(a[1]), .B(b[1]), .Y(y[1]));
  sg13g2_nand2_1 _2_ (.A(a[2]), .B(b[2]), .Y(y[2]));
  sg13g2_nor2_1 _3_ (.A(a[0]), .B(b[1]), .Y(y[3]));
  sg13g2_nor2_1 _4_ (.A(a[1]), .B(b[2]), .Y(y[4]));
endmodule
