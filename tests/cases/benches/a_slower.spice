* spare and kit gates as RC-delayed behavioural stand-ins, each input through its own RC

.subckt av_spare_x2n2 A B C D X Y L_LO VDD VSS
ra A ai 30k
rb B bi 10k
rc C ci 30k
rd D di 10k
ca ai VSS 1f
cb bi VSS 1f
cc ci VSS 1f
cd di VSS 1f
bx X VSS v = v(ai,VSS) + v(bi,VSS) - 2 * v(ai,VSS) * v(bi,VSS) / v(VDD,VSS)
by Y VSS v = v(VDD,VSS) - v(ci,VSS) * v(di,VSS) / v(VDD,VSS)
rlo L_LO VSS 1k
.ends av_spare_x2n2

.subckt sg13g2_xor2_1 X A B VDD VSS
ra A ai 10k
rb B bi 10k
ca ai VSS 1f
cb bi VSS 1f
bx X VSS v = v(ai,VSS) + v(bi,VSS) - 2 * v(ai,VSS) * v(bi,VSS) / v(VDD,VSS)
.ends sg13g2_xor2_1

.subckt sg13g2_nand2_1 Y A B VDD VSS
ra A ai 10k
rb B bi 10k
ca ai VSS 1f
cb bi VSS 1f
by Y VSS v = v(VDD,VSS) - v(ai,VSS) * v(bi,VSS) / v(VDD,VSS)
.ends sg13g2_nand2_1
