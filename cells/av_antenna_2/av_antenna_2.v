`timescale 1ns/1ps
`celldefine
module av_antenna_2 (A);
  input A;
endmodule
`endcelldefine
