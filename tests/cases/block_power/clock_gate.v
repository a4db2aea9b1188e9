module dds (clk, rst_n, fcw, triangle, msb);
  input clk;
  input rst_n;
  input [8:0] fcw;
  output [7:0] triangle;
  output msb;
  wire gated;

  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(rst_n), .GCLK(gated));
  sg13g2_dfrbpq_1 flop (.CLK(gated), .D(fcw[0]), .RESET_B(rst_n), .Q(msb));
  assign triangle = 8'b0;
endmodule
