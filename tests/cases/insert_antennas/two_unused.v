module two_unused (ui_in, ena, rst_n, uo_out);
  input [3:0] ui_in;
  input ena;
  input rst_n;
  output [2:0] uo_out;

  sg13g2_buf_1 in_0 (.A(ui_in[0]), .X(uo_out[0]));
  sg13g2_buf_1 in_1 (.A(ui_in[1]), .X(uo_out[1]));
  sg13g2_buf_1 in_2 (.A(ui_in[2]), .X(uo_out[2]));
endmodule
