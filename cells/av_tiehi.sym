# p-channel pull-up whose gate a diode-connected n-channel holds near VSS
cell av_tiehi
sites 3
port L_HI output
port VDD power
port VSS ground

columns 0.72
row pmos w=0.90 from=0 VDD X L_HI
row nmos w=0.30 from=0 VSS X X
