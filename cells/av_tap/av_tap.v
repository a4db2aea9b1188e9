`timescale 1ns/1ps
`celldefine
module av_tap ();
endmodule
`endcelldefine
