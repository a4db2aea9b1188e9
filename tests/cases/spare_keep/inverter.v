module inverter (a, y);
  input a;
  output y;
  sg13g2_inv_1 inv (.A(a), .Y(y));
endmodule
