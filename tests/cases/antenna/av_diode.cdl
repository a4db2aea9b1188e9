* av_diode, an antenna diode of 0.75 x 1.08 um from VSS to A
.SUBCKT av_diode A VDD VSS
*.PININFO A:I VDD:B VSS:B
D0 VSS A dantenna w=0.75u l=1.08u
.ENDS
