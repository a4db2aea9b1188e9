`timescale 1ns/1ps
`celldefine
module av_decap_24 ();
endmodule
`endcelldefine
