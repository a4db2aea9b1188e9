* tie level case: L_LO held at 9% of the supply by a divider, just inside the 10% limit
.subckt av_probe A B L_LO VDD VSS
r1 VDD L_LO 91k
r2 L_LO VSS 9k
.ends
