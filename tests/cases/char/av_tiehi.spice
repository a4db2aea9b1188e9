* av_tiehi stand-in: a resistor from VDD, so the level and leakage are known by hand
.subckt av_tiehi L_HI VDD VSS
r1 VDD L_HI 1k
r2 L_HI VSS 1e12
.ends av_tiehi
