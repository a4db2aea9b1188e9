# spare XOR2 (A, B to X), NAND2 (C, D to Y) and tie-low (L_LO)
# the XOR is a NOR2 (n1) into an AOI21, X = !(A & B | n1); left to right the columns are the
# tie, the NAND2, the AOI21 and the NOR2, whose A gates are joined in poly
cell av_spare_x2n2
sites 16
port A input
port B input
port C input
port D input
port X output
port Y output
port L_LO output
port VDD power
port VSS ground

columns 0.75 1.44 2.40 3.81 4.32 4.83 6.24 6.92
row nmos w=0.64 from=0 left=0.27 right=0.48 contacts=1 L_LO t VSS C r D Y
row nmos w=0.64 from=3 left=0.42 contacts=1 X n1 VSS B p A X
row nmos w=0.64 from=6 contacts=1 VSS A n1 B VSS
row pmos w=1.00 from=0 left=0.27 contacts=1 t t VDD C Y D VDD
row pmos w=1.00 from=3 left=0.42 contacts=1 X n1 q B VDD A q
row pmos w=1.00 from=6 left=0.44 right=0.41 contacts=1 VDD A m B n1
