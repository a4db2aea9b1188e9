module all_unused (ui_in, ena, uo_out);
  input [1:0] ui_in;
  input ena;
  output uo_out;

  sg13g2_tiehi tie (.L_HI(uo_out));
endmodule
