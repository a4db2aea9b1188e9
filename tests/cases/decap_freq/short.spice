* av_probe, two fingers of each device 1 um long
.subckt av_probe VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=4.13118p ps=17.18u w=1u l=1u pre_layout=0
X1 VSS VDD VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=3.1269p ps=15.58u w=0.42u l=1u pre_layout=0
X2 VDD VSS VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0 ps=0 w=1u
+ l=1u pre_layout=0
X3 VSS VDD VSS VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0 ps=0 w=0.42u l=1u pre_layout=0
Cw0 VDD VSS 1.62846e-15
.ends av_probe
