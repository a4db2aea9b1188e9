* av_diode with its terminals the other way round: A on the substrate side
.subckt av_diode A VDD VSS
X0 A VSS dantenna l=1.08u w=0.75u
Cw0 A VSS 1.7e-16
.ends av_diode
