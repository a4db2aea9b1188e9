module inner(y);
  output y;
  av_tiehi _0_ (.L_HI(y));
endmodule
module outer(y);
  output y;
  inner _0_ (.y(y));
endmodule
