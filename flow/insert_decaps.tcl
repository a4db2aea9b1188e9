# Sourced before global routing, after the last detailed placement. Each gap keeps
# AVROW_DECAP_MARGIN free sites at each end for the repairs after global routing, and the rest
# takes the masters of AVROW_DECAP_MASTERS, each as many as fit, widest first.
source [file join [file dirname [file normalize [info script]]] settings.tcl]

set block [ord::get_db_block]
set names [avrow_setting insert_decaps AVROW_DECAP_MASTERS]
if { [llength $names] == 0 } {
  error "insert_decaps: AVROW_DECAP_MASTERS names no master"
}
set margin_sites [avrow_count insert_decaps AVROW_DECAP_MARGIN 0]
set masters {}
foreach name $names {
  set master [[ord::get_db] findMaster $name]
  if { $master == "NULL" } {
    error "insert_decaps: $name is not in the loaded LEF"
  }
  lappend masters $master
}
# widest first whatever the order given, because the fill below is greedy
set masters [lsort -decreasing -command \
  [list apply { {a b} { expr { [$a getWidth] - [$b getWidth] } } }] $masters]
set site_w [[[lindex [$block getRows] 0] getSite] getWidth]
set margin [expr { $margin_sites * $site_w }]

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
set placed [dict create]
foreach master $masters {
  dict set placed [$master getName] 0
}
foreach row $rows {
  set rb [$row getBBox]
  set x [$rb xMin]
  set taken [lsort -integer -index 0 [dict get $spans [$row getName]]]
  lappend taken [list [$rb xMax] [$rb xMax]]
  foreach span $taken {
    lassign $span x0 x1
    set gap [expr { $x0 - $x }]
    set room [expr { $gap - 2 * $margin }]
    set fill {}
    set width 0
    foreach master $masters {
      while { $room - $width >= [$master getWidth] } {
        lappend fill $master
        incr width [$master getWidth]
      }
    }
    if { $fill != {} } {
      # centred in the gap, on the site grid
      set left [expr { $x + (($gap - $width) / 2 / $site_w) * $site_w }]
      foreach master $fill {
        set inst [odb::dbInst_create $block $master decap_$count]
        $inst setOrient [$row getOrient]
        $inst setLocation $left [$rb yMin]
        $inst setPlacementStatus PLACED
        incr left [$master getWidth]
        dict incr placed [$master getName]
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
puts "insert_decaps: $count decaps ([join [lmap {name n} $placed {list $n $name}] {, }])"
