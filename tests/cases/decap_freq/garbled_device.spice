* av_probe, one finger of each device 4.51 um long
.subckt av_probe VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.4216p pd=3.16u as=2.9502p ps=14.56u w=1.24u l=4.51u pre_layout=0
X1 VSS VDD VSS VSS w=0.6u l=4.51u
Cw0 VDD VSS 2.43319e-15
.ends av_probe
