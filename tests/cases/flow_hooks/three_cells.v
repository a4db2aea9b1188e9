module three_cells (a, b, c, x, y, z);
  input a;
  input b;
  input c;
  output x;
  output y;
  output z;

  sg13g2_buf_1 cell_a (.A(a), .X(x));
  sg13g2_inv_1 cell_b (.A(b), .Y(y));
  sg13g2_buf_4 cell_c (.A(c), .X(z));
endmodule
