* av_diode, in the form of signoff's extraction: 0.81 um2 of n+ on A
.subckt av_diode A VDD VSS
X0 VSS A dantenna l=1.08u w=0.75u
Cw0 A VSS 1.7e-16
.ends av_diode
