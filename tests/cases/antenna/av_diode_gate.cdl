* av_diode with a gate on A beside the diode
.SUBCKT av_diode A VDD VSS
*.PININFO A:I VDD:B VSS:B
D0 VSS A dantenna w=0.75u l=1.08u
M0 VSS A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
