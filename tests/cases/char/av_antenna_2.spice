* av_antenna_2 stand-in: a plain 4 fF capacitor and a 1 Tohm leak
.subckt av_antenna_2 A VDD VSS
c1 A VSS 4f
r1 A VSS 1e12
.ends av_antenna_2
