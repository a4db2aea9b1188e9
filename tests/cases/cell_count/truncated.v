module sync(clk, rst_n, q);
  input clk;
  input rst_n;
  output q;
  wire _0_;
  av_tiehi _1_ (
    .L_HI(_0_)
  );
