* av_probe, one p-channel gate 1.70 um long
.subckt av_probe VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1.24u l=1.70u pre_layout=0
.ends av_probe
