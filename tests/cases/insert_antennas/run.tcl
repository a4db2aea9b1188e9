set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef $::env(AVROW_ROOT)/lef/av_antenna_2.lef
read_verilog $::env(AVROW_NETLIST)
link_design $::env(AVROW_TOP)
initialize_floorplan -die_area {0 0 60 60} -core_area {10 10 50 50} -site CoreSite

# one instance in every other row, near the middle
set block [ord::get_db_block]
set rows [$block getRows]
set site_width [[[lindex $rows 0] getSite] getWidth]
set index 1
foreach inst [lsort -command { apply { {a b} { string compare [$a getName] [$b getName] } } } [$block getInsts]] {
  set row [lindex $rows $index]
  set box [$row getBBox]
  $inst setOrient [$row getOrient]
  $inst setLocation [expr { [$box xMin] + ([$box dx] / 2 / $site_width) * $site_width }] [$box yMin]
  $inst setPlacementStatus FIRM
  incr index 2
}

# ports left without a net
foreach name $::env(AVROW_NO_NET) {
  set bterm [$block findBTerm $name]
  if { $bterm == "NULL" } {
    error "no port $name"
  }
  $bterm disconnect
}

source $::env(AVROW_ROOT)/flow/insert_antennas.tcl

# what the test reads
proc net_name { net } {
  if { $net == "NULL" } {
    return -
  }
  return [$net getName]
}
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] == "INPUT" } {
    puts "port [$bterm getName] [net_name [$bterm getNet]]"
  }
}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "av_antenna_2" } {
    puts "antenna [$inst getName] [net_name [[$inst findITerm A] getNet]] [$inst getPlacementStatus]"
  }
}
check_placement -verbose
write_def $::env(AVROW_RUN)/placed.def
