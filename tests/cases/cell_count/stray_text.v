module sync(clk, q);
  input clk;
  output q;
  sg13g2_buf_1 _0_ (
    .A(clk),
    .X(q)
  );
ERROR: Can't open output file `synth.v' for writing
endmodule
