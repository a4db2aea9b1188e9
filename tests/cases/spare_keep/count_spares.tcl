read_db $::env(SPARE_ODB)
set count 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "av_spare_x2n2" } {
    incr count
  }
}
puts "spares $count"
