# Sourced before global routing, ahead of the decaps. Each input port gets an av_antenna_2 on its
# net, placed on the free sites nearest the port's first sink: the input buffer, or for the
# clock the root of its tree. An input that reaches no instance gets none and is named in the log.

set block [ord::get_db_block]
set master [[ord::get_db] findMaster av_antenna_2]
if { $master == "NULL" } {
  error "insert_antennas: av_antenna_2 is not in the loaded LEF"
}
set site_w [[[lindex [$block getRows] 0] getSite] getWidth]
set width [$master getWidth]

source [file join [file dirname [file normalize [info script]]] free_sites.tcl]

# the free spot nearest (x, y), by the distance of its lower left corner
proc avrow_antenna_spot { block width site_w x y } {
  set best {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    set dy [expr { abs([$box yMin] - $y) }]
    if { $best != {} && $dy >= [lindex $best 0] } {
      continue
    }
    set start [expr { [$box xMin] + (($x - [$box xMin]) / $site_w) * $site_w }]
    for { set step 0 } { $step * $site_w <= [$box dx] } { incr step } {
      set found 0
      foreach left [list [expr { $start - $step * $site_w }] [expr { $start + $step * $site_w }]] {
        if { $left < [$box xMin] || $left + $width > [$box xMax] } {
          continue
        }
        if { [avrow_free $block $row $left [expr { $left + $width }]] } {
          set distance [expr { $dy + abs($left - $x) }]
          if { $best == {} || $distance < [lindex $best 0] } {
            set best [list $distance $row $left]
          }
          set found 1
        }
      }
      if { $found || ($best != {} && $dy + $step * $site_w >= [lindex $best 0]) } {
        break
      }
    }
  }
  return $best
}

set count 0
foreach bterm [lsort -command { apply { {a b} { string compare [$a getName] [$b getName] } } } [$block getBTerms]] {
  if { [$bterm getIoType] != "INPUT" } {
    continue
  }
  set net [$bterm getNet]
  set sinks {}
  if { $net != "NULL" } {
    set sinks [lsort -command { apply { {a b} { string compare [[$a getInst] getName] [[$b getInst] getName] } } } [$net getITerms]]
  }
  if { $sinks == {} } {
    puts "insert_antennas: input [$bterm getName] reaches no instance, no antenna"
    continue
  }
  set sink [[lindex $sinks 0] getInst]
  set box [$sink getBBox]
  set spot [avrow_antenna_spot $block $width $site_w [$box xMin] [$box yMin]]
  if { $spot == {} } {
    error "insert_antennas: no two free sites for the antenna of [$bterm getName]"
  }
  lassign $spot distance row left
  set name antenna_[regsub -all {[^A-Za-z0-9_]} [$bterm getName] _]
  set inst [odb::dbInst_create $block $master $name]
  $inst setOrient [$row getOrient]
  $inst setLocation $left [[$row getBBox] yMin]
  $inst setPlacementStatus FIRM
  odb::dbITerm_connect [$inst findITerm A] $net
  incr count
}
global_connect
puts "insert_antennas: $count av_antenna_2"
