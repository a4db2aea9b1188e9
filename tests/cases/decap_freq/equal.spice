* av_probe, one finger of each device 1.63 um long
.subckt av_probe VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.4216p pd=3.16u as=1.3p ps=6.4u w=1.24u l=1.63u pre_layout=0
X1 VSS VDD VSS VSS sg13_lv_nmos ad=0.204p pd=1.88u as=1.3p ps=6.4u w=0.6u l=1.63u pre_layout=0
Cw0 VDD VSS 1.2e-15
.ends av_probe
