module sync(clk, rst_n, q);
  input clk;
  input rst_n;
  output q;
  wire _0_;
  av_tiehi _1_ (
    .L_HI(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_)
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
