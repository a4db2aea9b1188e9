# Sourced before global routing, after the last detailed placement. Each gap takes as many
# av_decap_12 as fit with four free sites left at each end, for the repairs after global routing.

set block [ord::get_db_block]
set master [[ord::get_db] findMaster av_decap_12]
if { $master == "NULL" } {
  error "insert_decaps: av_decap_12 is not in the loaded LEF"
}
set site_w [[[lindex [$block getRows] 0] getSite] getWidth]
set decap_w [$master getWidth]
set margin [expr { 4 * $site_w }]

# placed instances by row, as sorted {xMin xMax} spans
set spans [dict create]
set rows [$block getRows]
foreach row $rows {
  dict set spans [$row getName] {}
}
foreach inst [$block getInsts] {
  if { ![$inst isPlaced] } {
    continue
  }
  set ib [$inst getBBox]
  foreach row $rows {
    set rb [$row getBBox]
    if { [$ib yMin] < [$rb yMax] && [$ib yMax] > [$rb yMin] } {
      dict lappend spans [$row getName] [list [$ib xMin] [$ib xMax]]
    }
  }
}

set count 0
foreach row $rows {
  set rb [$row getBBox]
  set x [$rb xMin]
  set taken [lsort -integer -index 0 [dict get $spans [$row getName]]]
  lappend taken [list [$rb xMax] [$rb xMax]]
  foreach span $taken {
    lassign $span x0 x1
    set gap [expr { $x0 - $x }]
    set n [expr { ($gap - 2 * $margin) / $decap_w }]
    if { $n > 0 } {
      # centred in the gap, on the site grid
      set left [expr { $x + (($gap - $n * $decap_w) / 2 / $site_w) * $site_w }]
      for { set k 0 } { $k < $n } { incr k } {
        set inst [odb::dbInst_create $block $master decap_$count]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr { $left + $k * $decap_w }] [$rb yMin]
        $inst setPlacementStatus PLACED
        incr count
      }
    }
    if { $x1 > $x } {
      set x $x1
    }
  }
}
# the cells' VDD and VSS join the grid's nets
global_connect
puts "insert_decaps: $count av_decap_12"
