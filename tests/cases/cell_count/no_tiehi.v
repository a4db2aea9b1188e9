module sync(clk, rst_n, q);
  input clk;
  input rst_n;
  output q;
  wire _0_;
  wire stage;
  // the kit's tie cell, not avrow's
  sg13g2_tiehi _1_ (
    .L_HI(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(stage),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk),
    .D(stage),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
