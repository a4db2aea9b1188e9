* av_tielo: constant 0 on L_LO
.SUBCKT av_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MMN L_LO Y VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MMP Y Y VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS
