* av_spare_x2n2 stand-in whose X never leaves VSS
.subckt av_spare_x2n2 A B C D X Y L_LO VDD VSS
ca A VSS 3f
cc C VSS 2f
rx X VSS 1k
ey yi VSS VDD C 1
ry yi Y 2.5k
rl L_LO VSS 1k
.ends av_spare_x2n2
