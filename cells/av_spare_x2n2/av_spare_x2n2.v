`timescale 1ns/1ps
`celldefine
module av_spare_x2n2 (A, B, C, D, X, Y, L_LO);
  input A, B, C, D;
  output X, Y, L_LO;
  assign X = A ^ B;
  assign Y = ~(C & D);
  assign L_LO = 1'b0;
  // written by char/specify.py from avrow_typ_1p20V_25C.lib, each delay at an input
  // transition of 0.0966 ns and a load of 0.0234 pF
  specify
    if ((B == 1'b0)) (A => X) = (0.2527, 0.1821);
    if ((B == 1'b1)) (A => X) = (0.2209, 0.1800);
    (A => X) = (0.2527, 0.1821);
    if ((A == 1'b0)) (B => X) = (0.2462, 0.1817);
    if ((A == 1'b1)) (B => X) = (0.2275, 0.1829);
    (B => X) = (0.2462, 0.1829);
    (C => Y) = (0.1307, 0.1745);
    (D => Y) = (0.1273, 0.1708);
  endspecify
endmodule
`endcelldefine
