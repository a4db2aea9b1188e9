* av_decap_6: gate capacitance between VDD and VSS
.SUBCKT av_decap_6 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.60u l=1.63u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=1.63u ng=1
.ENDS
