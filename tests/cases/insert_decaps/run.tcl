set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef $::env(AVROW_LEFS) {
  read_lef $lef
}
read_verilog [file join [file dirname [info script]] three_cells.v]
link_design three_cells
initialize_floorplan -die_area {0 0 40 30} -core_area {5.28 7.56 34.56 22.68} -site CoreSite

# rows 1, 2 and 3 hold one cell each, a quarter, a half and three quarters of the way along
set block [ord::get_db_block]
set rows [$block getRows]
set site_width [[[lindex $rows 0] getSite] getWidth]
set index 1
foreach inst [lsort -command { apply { {a b} { string compare [$a getName] [$b getName] } } } [$block getInsts]] {
  set row [lindex $rows $index]
  set box [$row getBBox]
  set sites [expr { [$box dx] / $site_width }]
  $inst setOrient [$row getOrient]
  $inst setLocation [expr { [$box xMin] + ($sites * $index / 4) * $site_width }] [$box yMin]
  $inst setPlacementStatus FIRM
  incr index
}

source $::env(AVROW_ROOT)/flow/insert_decaps.tcl

# what the test reads
puts "site $site_width"
foreach master $masters {
  puts "master [$master getName] [$master getWidth]"
}
foreach row $rows {
  set box [$row getBBox]
  puts "row [$row getName] [$box yMin] [$box xMin] [$box xMax]"
}
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts "inst [$inst getName] [[$inst getMaster] getName] [$box yMin] [$box xMin] [$box xMax]"
}
check_placement -verbose
puts "placement checked"
