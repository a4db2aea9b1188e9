* av_antenna_2: n+ diffusion on A in the substrate, a dantenna to VSS
* the kit's LVS deck compares the diode's area and perimeter and signoff its area, so w and l exchanged still match
.SUBCKT av_antenna_2 A VDD VSS
*.PININFO A:I VDD:B VSS:B
D0 VSS A dantenna w=0.75u l=1.08u
.ENDS
