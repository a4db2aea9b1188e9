cell av_tiehi
sites 3
port L_HI output
mos MP pmos column=1 w=0.9O left=VDD gate=X right=L_HI
