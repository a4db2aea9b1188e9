cell av_tiehi
sites 3
port L_HI output
columns 0.72
row pmos w=0.9O from=0 VDD X L_HI
