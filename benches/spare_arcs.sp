* spare XOR and NAND delays into 4 fF, av_spare_x2n2 against sg13g2_xor2_1 and sg13g2_nand2_1

* one input edge for every instance, 100 ps from rail to rail
vin IN 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vdd VDD 0 {vdd}
vss VSS 0 0

* xor, A switching with B low and high, then B with A low and high
xxor_a_b0 IN VSS VSS VSS XOR_A_B0 XOR_A_B0_Y XOR_A_B0_LO VDD VSS av_spare_x2n2
xxor_a_b1 IN VDD VSS VSS XOR_A_B1 XOR_A_B1_Y XOR_A_B1_LO VDD VSS av_spare_x2n2
xxor_b_a0 VSS IN VSS VSS XOR_B_A0 XOR_B_A0_Y XOR_B_A0_LO VDD VSS av_spare_x2n2
xxor_b_a1 VDD IN VSS VSS XOR_B_A1 XOR_B_A1_Y XOR_B_A1_LO VDD VSS av_spare_x2n2
xkit_xor_a_b0 KIT_XOR_A_B0 IN VSS VDD VSS sg13g2_xor2_1
xkit_xor_a_b1 KIT_XOR_A_B1 IN VDD VDD VSS sg13g2_xor2_1
xkit_xor_b_a0 KIT_XOR_B_A0 VSS IN VDD VSS sg13g2_xor2_1
xkit_xor_b_a1 KIT_XOR_B_A1 VDD IN VDD VSS sg13g2_xor2_1

* nand, C switching with D high, then D with C high
xnand_c VSS VSS IN VDD NAND_C_X NAND_C NAND_C_LO VDD VSS av_spare_x2n2
xnand_d VSS VSS VDD IN NAND_D_X NAND_D NAND_D_LO VDD VSS av_spare_x2n2
xkit_nand_c KIT_NAND_C IN VDD VDD VSS sg13g2_nand2_1
xkit_nand_d KIT_NAND_D VDD IN VDD VSS sg13g2_nand2_1

* 4 fF on every output
cxor_a_b0 XOR_A_B0 0 4f
cxor_a_b1 XOR_A_B1 0 4f
cxor_b_a0 XOR_B_A0 0 4f
cxor_b_a1 XOR_B_A1 0 4f
cxor_a_b0_y XOR_A_B0_Y 0 4f
cxor_a_b1_y XOR_A_B1_Y 0 4f
cxor_b_a0_y XOR_B_A0_Y 0 4f
cxor_b_a1_y XOR_B_A1_Y 0 4f
ckit_xor_a_b0 KIT_XOR_A_B0 0 4f
ckit_xor_a_b1 KIT_XOR_A_B1 0 4f
ckit_xor_b_a0 KIT_XOR_B_A0 0 4f
ckit_xor_b_a1 KIT_XOR_B_A1 0 4f
cnand_c NAND_C 0 4f
cnand_d NAND_D 0 4f
cnand_c_x NAND_C_X 0 4f
cnand_d_x NAND_D_X 0 4f
ckit_nand_c KIT_NAND_C 0 4f
ckit_nand_d KIT_NAND_D 0 4f

.control
tran 0.5p 4n
let half = mean(v(VDD)) / 2

* 50% to 50%, in seconds, each arc named for its input edge
foreach arc xor_a_b0 xor_b_a0 kit_xor_a_b0 kit_xor_b_a0
  meas tran {$arc}_rise trig v(IN) val=$&half rise=1 targ v({$arc}) val=$&half rise=1
  meas tran {$arc}_fall trig v(IN) val=$&half fall=1 targ v({$arc}) val=$&half fall=1
end
foreach arc xor_a_b1 xor_b_a1 kit_xor_a_b1 kit_xor_b_a1 nand_c nand_d kit_nand_c kit_nand_d
  meas tran {$arc}_rise trig v(IN) val=$&half rise=1 targ v({$arc}) val=$&half fall=1
  meas tran {$arc}_fall trig v(IN) val=$&half fall=1 targ v({$arc}) val=$&half rise=1
end

* worst over inputs, edges and side states
compose xor_arcs values $&xor_a_b0_rise $&xor_a_b0_fall $&xor_a_b1_rise $&xor_a_b1_fall $&xor_b_a0_rise $&xor_b_a0_fall $&xor_b_a1_rise $&xor_b_a1_fall
compose kit_xor_arcs values $&kit_xor_a_b0_rise $&kit_xor_a_b0_fall $&kit_xor_a_b1_rise $&kit_xor_a_b1_fall $&kit_xor_b_a0_rise $&kit_xor_b_a0_fall $&kit_xor_b_a1_rise $&kit_xor_b_a1_fall
compose nand_arcs values $&nand_c_rise $&nand_c_fall $&nand_d_rise $&nand_d_fall
compose kit_nand_arcs values $&kit_nand_c_rise $&kit_nand_c_fall $&kit_nand_d_rise $&kit_nand_d_fall
let xor_worst = vecmax(xor_arcs) * 1e12
let kit_xor_worst = vecmax(kit_xor_arcs) * 1e12
let nand_worst = vecmax(nand_arcs) * 1e12
let kit_nand_worst = vecmax(kit_nand_arcs) * 1e12
let xor_delay_ratio = xor_worst / kit_xor_worst
let nand_delay_ratio = nand_worst / kit_nand_worst

echo "xor_worst_ps = $&xor_worst"
echo "kit_xor_worst_ps = $&kit_xor_worst"
echo "xor_delay_ratio = $&xor_delay_ratio"
echo "nand_worst_ps = $&nand_worst"
echo "kit_nand_worst_ps = $&kit_nand_worst"
echo "nand_delay_ratio = $&nand_delay_ratio"
.endc
.end
