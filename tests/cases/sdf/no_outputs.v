module av_spare_x2n2 (A, B);
  input A, B;
  assign B = A;
endmodule
