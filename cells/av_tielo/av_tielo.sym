# n-channel pull-down whose gate a diode-connected p-channel holds near VDD
cell av_tielo
sites 3
port L_LO output
port VDD power
port VSS ground

mos MN nmos column=1 w=0.50 left=VSS gate=Y right=L_LO
mos MP pmos column=1 w=0.30 left=VDD gate=Y right=Y
gatecontact Y column=1 track=5

pin L_LO metal2=2 metal1=2,3
