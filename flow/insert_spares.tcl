# AVROW_SPARES spares (four by default), fixed on a grid over the core, the quarter points for
# four, with A to D on their own L_LO and X and Y free for a metal-only change. A netlist need
# not hold a constant 0, so a reserve av_tielo goes beside each.
source [file join [file dirname [file normalize [info script]]] settings.tcl]
set count [avrow_count insert_spares AVROW_SPARES 0]
if { $count == 0 } {
  puts "insert_spares: AVROW_SPARES is 0, no spares"
  return
}

set block [ord::get_db_block]
set db [ord::get_db]
set spare_master [$db findMaster av_spare_x2n2]
set tie_master [$db findMaster av_tielo]
if { $spare_master == "NULL" || $tie_master == "NULL" } {
  error "insert_spares: av_spare_x2n2 or av_tielo is not in the loaded LEF"
}

set core [$block getCoreArea]
set site_w [[[lindex [$block getRows] 0] getSite] getWidth]

# the row whose span holds y
proc avrow_row_at { block y } {
  foreach row [$block getRows] {
    set box [$row getBBox]
    if { $y >= [$box yMin] && $y < [$box yMax] } {
      return $row
    }
  }
  error "insert_spares: no row at y = $y"
}

source [file join [file dirname [file normalize [info script]]] free_sites.tcl]

# columns and rows of the grid, each spare at the middle of its part of the core
set columns [expr { int(ceil(sqrt($count))) }]
set grid_rows [expr { ($count + $columns - 1) / $columns }]
set places {}
for { set grid_row 0 } { $grid_row < $grid_rows } { incr grid_row } {
  for { set column 0 } { $column < $columns && [llength $places] < $count } { incr column } {
    lappend places [list [expr { ($column + 0.5) / $columns }] [expr { ($grid_row + 0.5) / $grid_rows }]]
  }
}

set spare_w [$spare_master getWidth]
set tie_w [$tie_master getWidth]
set i 0
foreach place $places {
  lassign $place fx fy
  set y [expr { [$core yMin] + int($fy * [$core dy]) }]
  set row [avrow_row_at $block $y]
  set rbox [$row getBBox]
  # the first site at or right of the point where spare and tie both fit
  set x [expr { [$rbox xMin] + (int($fx * [$core dx]) / $site_w) * $site_w }]
  while { ![avrow_free $block $row $x [expr { $x + $spare_w + $tie_w }]] } {
    set x [expr { $x + $site_w }]
    if { $x + $spare_w + $tie_w > [$rbox xMax] } {
      error "insert_spares: no room for spare $i in row [$row getName]"
    }
  }
  set spare [odb::dbInst_create $block $spare_master spare_$i]
  $spare setOrient [$row getOrient]
  $spare setLocation $x [$rbox yMin]
  $spare setPlacementStatus FIRM
  set net [odb::dbNet_create $block spare_${i}_lo]
  foreach pin {L_LO A B C D} {
    odb::dbITerm_connect [$spare findITerm $pin] $net
  }
  set tie [odb::dbInst_create $block $tie_master spare_${i}_tielo]
  $tie setOrient [$row getOrient]
  $tie setLocation [expr { $x + $spare_w }] [$rbox yMin]
  $tie setPlacementStatus FIRM
  incr i
}
puts "insert_spares: $i av_spare_x2n2 with an av_tielo beside each"
