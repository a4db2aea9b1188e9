* stand-in for the supply-only cells: a leak between the rails
.subckt av_decap_12 VDD VSS
r1 VDD VSS 1e12
.ends av_decap_12
.subckt av_tap VDD VSS
r1 VDD VSS 1e12
.ends av_tap
