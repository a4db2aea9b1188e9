* av_spare_x2n2: X = A xor B, Y = !(C & D), constant 0 on L_LO
.SUBCKT av_spare_x2n2 A B C D X Y L_LO VDD VSS
*.PININFO A:I B:I C:I D:I X:O Y:O L_LO:O VDD:B VSS:B
* tie-low
MTN L_LO T VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MTP T T VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
* nand2
MNC R C VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MND Y D R VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPC Y C VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPD Y D VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
* nor2, n1 = !(A | B)
MNA1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNB1 N1 B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPA1 M A VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPB1 N1 B M VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
* aoi21, X = !(A & B | n1)
MNA2 X A P VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNB2 P B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNN X N1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPA2 Q A VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPB2 Q B VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPN X N1 Q VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
.ENDS
