module one_spare (
  input  logic clk,
  input  logic a,
  output logic y
);
  logic lo;

  always_ff @(posedge clk) y <= ~a;

  av_spare_x2n2 spare (.A(lo), .B(lo), .C(lo), .D(lo), .X(), .Y(), .L_LO(lo));
endmodule
