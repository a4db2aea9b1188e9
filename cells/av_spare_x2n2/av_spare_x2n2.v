`timescale 1ns/1ps
`celldefine
module av_spare_x2n2 (A, B, C, D, X, Y, L_LO);
  input A, B, C, D;
  output X, Y, L_LO;
  assign X = A ^ B;
  assign Y = ~(C & D);
  assign L_LO = 1'b0;
endmodule
`endcelldefine
