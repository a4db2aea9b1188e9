# a test case: av_tiehi with its one L_HI landing given twice (metal1=6,6), which is one access point, not two
cell av_tiehi
sites 3
port L_HI output
port VDD power
port VSS ground

mos MP pmos column=1 w=0.90 left=VDD gate=X right=L_HI
mos MN nmos column=1 w=0.30 left=VSS gate=X right=X
gatecontact X column=1 track=3

pin L_HI metal2=2 metal1=6,6
