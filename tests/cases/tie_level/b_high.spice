* tie level case: L_LO rises to 12 mV with A alone high and 36 mV with B alone high
.subckt av_probe A B L_LO VDD VSS
b1 L_LO VSS v = (v(A) > 0.6 && v(B) < 0.6) ? 0.012 : ((v(B) > 0.6 && v(A) < 0.6) ? 0.036 : 0)
.ends
