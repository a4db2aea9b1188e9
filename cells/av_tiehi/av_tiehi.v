`timescale 1ns/1ps
`celldefine
module av_tiehi (L_HI);
  output L_HI;
  assign L_HI = 1'b1;
endmodule
`endcelldefine
