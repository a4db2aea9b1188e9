* tie level case: L_LO follows input A, so it is no constant
.subckt av_probe A B L_LO VDD VSS
e1 L_LO VSS A VSS 1
.ends
