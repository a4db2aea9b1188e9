# the case's DEF, on the kit's LEF and avrow's decaps, written as a database
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef $::env(AVROW_LEFS) {
  read_lef $lef
}
read_def $::env(AVROW_DEF)
write_db $::env(AVROW_ODB)
