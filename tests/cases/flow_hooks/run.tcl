set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach cell {av_tap av_tielo av_spare_x2n2 av_antenna_2 av_decap_6 av_decap_12 av_decap_24} {
  read_lef $::env(AVROW_ROOT)/lef/$cell.lef
}
read_verilog $::env(AVROW_ROOT)/tests/cases/flow_hooks/three_cells.v
link_design three_cells
initialize_floorplan -die_area $::env(AVROW_DIE) -core_area $::env(AVROW_CORE) -site CoreSite

# the netlist's own cells go, so that every placed instance is a hook's
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  odb::dbInst_destroy $inst
}

foreach hook $::env(AVROW_HOOKS) {
  source $::env(AVROW_ROOT)/flow/$hook.tcl
}

# what the test reads
puts "dbu [$block getDefUnits]"
foreach row [$block getRows] {
  lassign [$row getOrigin] x y
  puts "row [$row getName] $x $y"
}
foreach grid [$block getTrackGrids] {
  set layer [[$grid getTechLayer] getName]
  puts "tracks $layer x [lindex [$grid getGridPatternX 0] 0] [lindex [$grid getGridPatternX 0] 2]"
  puts "tracks $layer y [lindex [$grid getGridPatternY 0] 0] [lindex [$grid getGridPatternY 0] 2]"
}
set core [$block getCoreArea]
puts "core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  set nets {}
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && ![$iterm isSpecial] } {
      lappend nets [[$iterm getMTerm] getName]=[$net getName]
    }
  }
  puts "inst [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [join $nets ,]"
}
check_placement -verbose
puts "placement checked"
