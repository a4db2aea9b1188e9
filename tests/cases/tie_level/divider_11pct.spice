* tie level case: L_LO held at 11% of the supply by a divider, just past the 10% limit
.subckt av_probe A B L_LO VDD VSS
r1 VDD L_LO 89k
r2 L_LO VSS 11k
.ends
