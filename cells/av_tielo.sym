# n-channel pull-down whose gate a diode-connected p-channel holds near VDD
cell av_tielo
sites 3
port L_LO output
port VDD power
port VSS ground

columns 0.72
row nmos w=0.50 from=0 VSS Y L_LO
row pmos w=0.30 from=0 VDD Y Y
