* av_antenna_2 stand-in: the cell's own dantenna and 0.2 fF of wiring
.subckt av_antenna_2 A VDD VSS
x0 VSS A dantenna l=1.08u w=0.75u
c1 A VSS 0.2f
.ends av_antenna_2
