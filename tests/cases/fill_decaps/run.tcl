# A stand-in routed block for flow/fill_decaps.tcl. Each case of AVROW_FILL_CASES takes two rows,
# one of each orientation. A row holds four sg13g2_inv_1 as walls and between them gap A and gap B
# of 6 sites and gap C of 11. The routed shapes sit in gap A, and in gap B for the case "via":
#   wire  a Metal1 wire across gap A on the track 0.84 um from the row's edge, on the tabs of
#         every decap master
#   via   a Via1 landing alone (a Metal2 stub and its via, no Metal1 wire) 0.1 um from
#         av_decap_6's VDD tab in gap A, and one in the middle of gap B, clear of every tab
#   near  a Via1 landing 0.17 um from that tab, just inside the Metal1 spacing (M1.b, 0.18 um)
#   far   a Via1 landing 0.19 um from it, just past
# AVROW_FILL_GLOBAL set to 0 leaves out the global connections of VDD and VSS.
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef $::env(AVROW_LEFS) {
  read_lef $lef
}
read_verilog [file join [file dirname [info script]] walls.v]
link_design walls

set cases $::env(AVROW_FILL_CASES)
set row_count [expr { 2 * [llength $cases] }]
# four walls of 3 sites and gaps of 6, 6 and 11 sites: 35 sites of 0.48 um
initialize_floorplan -die_area [list 0 0 30 [expr { 15.12 + $row_count * 3.78 }]] \
  -core_area [list 5.28 7.56 22.08 [expr { 7.56 + $row_count * 3.78 }]] -site CoreSite
if { ![info exists ::env(AVROW_FILL_GLOBAL)] || $::env(AVROW_FILL_GLOBAL) } {
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
}

set db [ord::get_db]
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set metal1 [$tech findLayer Metal1]
set metal2 [$tech findLayer Metal2]
set via1 [$tech findVia Via1_XY]
set rows [lsort -command { apply { {a b} {
  expr { [[$a getBBox] yMin] - [[$b getBBox] yMin] } } } } [$block getRows]]
set site [[[lindex $rows 0] getSite] getWidth]
set wall [$db findMaster sg13g2_inv_1]
set decap [$db findMaster av_decap_6]
set height [$decap getHeight]

# av_decap_6's first VDD tab in the cell's frame: the VDD shape that starts lowest
set tab {}
foreach mterm [$decap getMTerms] {
  if { [$mterm getName] ne "VDD" } {
    continue
  }
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if { [$box getTechLayer] == $metal1 && ($tab == {} || [$box yMin] < [lindex $tab 1]) } {
        set tab [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
}

proc stand_in_net { block name } {
  set net [odb::dbNet_create $block $name]
  $net setSigType SIGNAL
  return $net
}

# a Via1 whose Metal1 landing has its near edge d from the tab, below it in an R0 row and above it
# in an MX row, centred on the tab; a Metal2 stub leaves it upward
proc stand_in_landing { block name x0 y0 orient d } {
  global tab height
  lassign $tab txl tyl txh tyh
  set x [expr { $x0 + ($txl + $txh) / 2 }]
  if { $orient eq "R0" } {
    set y [expr { $y0 + $tyl - $d - 105 }]
  } else {
    set y [expr { $y0 + $height - $tyl + $d + 105 }]
  }
  stand_in_via $block $name $x $y
}

proc stand_in_via { block name x y } {
  global via1 metal2
  set wire [odb::dbWire_create [stand_in_net $block $name]]
  set encoder [odb::dbWireEncoder]
  $encoder begin $wire
  $encoder newPath $metal2 ROUTED
  $encoder addPoint $x [expr { $y + 600 }]
  $encoder addPoint $x $y
  $encoder addTechVia $via1
  $encoder end
}

set index 0
foreach case $cases {
  foreach row [lrange $rows [expr { 2 * $index }] [expr { 2 * $index + 1 }]] {
    set box [$row getBBox]
    set x0 [$box xMin]
    set y0 [$box yMin]
    set orient [$row getOrient]
    set name [$row getName]
    # walls at sites 0, 9, 18 and 32
    set gaps [dict create A [list 3 9] B [list 12 18] C [list 21 32]]
    foreach start {0 9 18 32} {
      set inst [odb::dbInst_create $block $wall wall_${name}_$start]
      $inst setOrient $orient
      $inst setLocation [expr { $x0 + $start * $site }] $y0
      $inst setPlacementStatus FIRM
    }
    dict for {gap span} $gaps {
      lassign $span first last
      puts "gap $case $orient $gap [expr { $x0 + $first * $site }] [expr { $x0 + $last * $site }] $y0"
    }
    set ax [expr { $x0 + 3 * $site }]
    set bx [expr { $x0 + 12 * $site }]
    switch -- $case {
      wire {
        set wire [odb::dbWire_create [stand_in_net $block wire_$name]]
        set encoder [odb::dbWireEncoder]
        $encoder begin $wire
        $encoder newPath $metal1 ROUTED
        $encoder addPoint $ax [expr { $y0 + 840 }]
        $encoder addPoint [expr { $x0 + 9 * $site }] [expr { $y0 + 840 }]
        $encoder end
      }
      via {
        stand_in_landing $block via_${name}_a $ax $y0 $orient 100
        stand_in_via $block via_${name}_b [expr { $bx + 1440 }] [expr { $y0 + 1890 }]
      }
      near {
        stand_in_landing $block near_$name $ax $y0 $orient 170
      }
      far {
        stand_in_landing $block far_$name $ax $y0 $orient 190
      }
      default {
        error "run.tcl: unknown case $case"
      }
    }
  }
  incr index
}

source $::env(AVROW_ROOT)/flow/fill_decaps.tcl

# what the test reads
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts "inst [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$box xMin] [$box xMax] [$box yMin]"
}
check_placement -verbose
puts "placement checked"
