* av_decap_24: gate capacitance between VDD and VSS
.SUBCKT av_decap_24 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=4 w=0.60u l=2.28u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=5 w=1.24u l=1.75u ng=1
.ENDS
