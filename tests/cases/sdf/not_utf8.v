module av_spare_x2n2 (A, X);
  input A;
  // résistance
  output X;
endmodule
