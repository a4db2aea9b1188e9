set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach cell {av_tap av_tiehi av_tielo av_decap_12 av_spare_x2n2} {
  read_lef $::env(AVROW_ROOT)/lef/$cell.lef
}
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $::env(AVROW_ROOT)/lib/avrow_typ_1p20V_25C.lib
read_verilog $::env(AVROW_ROOT)/tests/cases/spare_keep/inverter.v
link_design inverter
report_dont_use
