* av_tiehi: constant 1 on L_HI
.SUBCKT av_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MMP L_HI X VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MMN X X VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
