# Sourced after detailed routing (POST_DETAIL_ROUTE_TCL), before the flow's filler placement.
# Fills the free sites of every row with the masters of AVROW_DECAP_MASTERS, widest first, from
# the left of each gap. A decap goes only where each of its own Metal1 shapes, taken from its LEF
# in the row's orientation and grown by the Metal1 spacing of the technology LEF (rule M1.b),
# meets no routed Metal1 or Via1 landing of another net; otherwise the next narrower master is
# tried, and where none fits the fill moves on by one site. The flow's plain fill takes the rest.
source [file join [file dirname [file normalize [info script]]] settings.tcl]

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set names [avrow_setting fill_decaps AVROW_DECAP_MASTERS]
if { [llength $names] == 0 } {
  error "fill_decaps: AVROW_DECAP_MASTERS names no master"
}
set masters {}
foreach name $names {
  set master [[ord::get_db] findMaster $name]
  if { $master == "NULL" } {
    error "fill_decaps: $name is not in the loaded LEF"
  }
  lappend masters $master
}
# widest first whatever the order given
set masters [lsort -decreasing -command \
  [list apply { {a b} { expr { [$a getWidth] - [$b getWidth] } } }] $masters]

set metal1 [$tech findRoutingLayer 1]
set spacing [$metal1 getSpacing]
if { $spacing <= 0 } {
  error "fill_decaps: the technology LEF gives [$metal1 getName] no spacing"
}
set rows [$block getRows]
if { [llength $rows] == 0 } {
  error "fill_decaps: the block has no rows"
}
set site_w [[[lindex $rows 0] getSite] getWidth]

# The net that each power pin of a master joins, by the block's global connections: a probe
# instance of each master is connected once and removed again.
set pin_nets [dict create]
foreach master $masters {
  set probe [odb::dbInst_create $block $master avrow_fill_decaps_probe]
  global_connect
  foreach iterm [$probe getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" } {
      odb::dbInst_destroy $probe
      error "fill_decaps: pin [[$iterm getMTerm] getName] of [$master getName] joins no net through\
        the block's global connections"
    }
    dict set pin_nets [$master getName] [[$iterm getMTerm] getName] [$net getName]
  }
  odb::dbInst_destroy $probe
}

# each master's Metal1 as {net xl yl xh yh} in the cell's own frame; an obstruction has no net
# and so keeps its distance from every net
proc avrow_master_metal1 { master metal1 pin_nets } {
  set shapes {}
  foreach mterm [$master getMTerms] {
    set net [dict get $pin_nets [$master getName] [$mterm getName]]
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [$box getTechLayer] == $metal1 } {
          lappend shapes [list $net [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
      }
    }
  }
  foreach box [$master getObstructions] {
    if { [$box getTechLayer] == $metal1 } {
      lappend shapes [list "" [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
  return $shapes
}
set master_shapes [dict create]
foreach master $masters {
  dict set master_shapes [$master getName] [avrow_master_metal1 $master $metal1 $pin_nets]
}

# the Metal1 boxes of a via placed at x y, as a list of {net xl yl xh yh}
proc avrow_via_metal1 { via metal1 x y net } {
  set found {}
  foreach box [$via getBoxes] {
    if { [$box getTechLayer] == $metal1 } {
      lappend found [list $net [expr { $x + [$box xMin] }] [expr { $y + [$box yMin] }] \
        [expr { $x + [$box xMax] }] [expr { $y + [$box yMax] }]]
    }
  }
  return $found
}
# a routed shape's Metal1 as a list of {net xl yl xh yh}: a segment on Metal1, or the Metal1 boxes of
# a via, whose block via the shape gives by block_via (getVia of a wire's shape, getBlockVia of a
# special wire's box)
proc avrow_routed_metal1 { shape block_via metal1 net } {
  if { [$shape isVia] } {
    set via [$shape getTechVia]
    if { $via == "NULL" } {
      set via [$shape $block_via]
    }
    lassign [$shape getViaXY] x y
    return [avrow_via_metal1 $via $metal1 $x $y $net]
  }
  if { [$shape getTechLayer] == $metal1 } {
    return [list [list $net [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]]
  }
  return {}
}
# every routed Metal1 shape of the block's nets: wire segments, the Metal1 boxes of vias, and
# special wires with their vias
set routed {}
set path_itr [odb::dbWirePathItr]
set path [odb::dbWirePath]
set path_shape [odb::dbWirePathShape]
foreach net [$block getNets] {
  set name [$net getName]
  set wire [$net getWire]
  if { $wire != "NULL" } {
    $path_itr begin $wire
    while { [$path_itr getNextPath $path] } {
      while { [$path_itr getNextShape $path_shape] } {
        lappend routed {*}[avrow_routed_metal1 [$path_shape cget -shape] getVia $metal1 $name]
      }
    }
  }
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      lappend routed {*}[avrow_routed_metal1 $sbox getBlockVia $metal1 $name]
    }
  }
}

# the shapes of each row, with the spacing either side
set row_shapes [dict create]
foreach row $rows {
  set box [$row getBBox]
  set near {}
  foreach shape $routed {
    lassign $shape net xl yl xh yh
    if { $yl < [$box yMax] + $spacing && $yh > [$box yMin] - $spacing } {
      lappend near $shape
    }
  }
  dict set row_shapes [$row getName] $near
}

# true when master at x in row keeps the spacing from every routed shape of another net
proc avrow_decap_fits { master_shapes master row x near spacing } {
  set box [$row getBBox]
  set y [$box yMin]
  set height [$master getHeight]
  set orient [$row getOrient]
  foreach own [dict get $master_shapes [$master getName]] {
    lassign $own net xl yl xh yh
    if { $orient eq "MX" } {
      lassign [list [expr { $height - $yh }] [expr { $height - $yl }]] yl yh
    } elseif { $orient ne "R0" } {
      error "fill_decaps: row [$row getName] has orientation $orient; the fill takes R0 and MX rows"
    }
    set gxl [expr { $x + $xl - $spacing }]
    set gxh [expr { $x + $xh + $spacing }]
    set gyl [expr { $y + $yl - $spacing }]
    set gyh [expr { $y + $yh + $spacing }]
    foreach shape $near {
      lassign $shape other oxl oyl oxh oyh
      if { $other ne $net || $net eq "" } {
        if { $oxl < $gxh && $oxh > $gxl && $oyl < $gyh && $oyh > $gyl } {
          return 0
        }
      }
    }
  }
  return 1
}

# placed instances by row, as sorted {xMin xMax} spans
set spans [dict create]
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
set refused 0
set placed [dict create]
foreach master $masters {
  dict set placed [$master getName] 0
}
set serial 0
foreach row $rows {
  set rb [$row getBBox]
  set near [dict get $row_shapes [$row getName]]
  set x [$rb xMin]
  set taken [lsort -integer -index 0 [dict get $spans [$row getName]]]
  lappend taken [list [$rb xMax] [$rb xMax]]
  foreach span $taken {
    lassign $span x0 x1
    # from the first site of the gap
    set p [expr { [$rb xMin] + (($x - [$rb xMin] + $site_w - 1) / $site_w) * $site_w }]
    while { $p < $x0 } {
      set chosen ""
      foreach master $masters {
        if { $p + [$master getWidth] > $x0 } {
          continue
        }
        if { [avrow_decap_fits $master_shapes $master $row $p $near $spacing] } {
          set chosen $master
          break
        }
        incr refused
      }
      if { $chosen eq "" } {
        incr p $site_w
        continue
      }
      while { [$block findInst avrow_decap_$serial] != "NULL" } {
        incr serial
      }
      set inst [odb::dbInst_create $block $chosen avrow_decap_$serial]
      $inst setOrient [$row getOrient]
      $inst setLocation $p [$rb yMin]
      $inst setPlacementStatus PLACED
      dict incr placed [$chosen getName]
      incr count
      incr p [$chosen getWidth]
    }
    if { $x1 > $x } {
      set x $x1
    }
  }
}
# the cells' VDD and VSS join the grid's nets, and must join the nets that the check assumed
global_connect
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { ![string match avrow_decap_* [$inst getName]] || ![dict exists $pin_nets [$master getName]] } {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    set want [dict get $pin_nets [$master getName] [[$iterm getMTerm] getName]]
    if { $net == "NULL" || [$net getName] ne $want } {
      error "fill_decaps: [$inst getName] pin [[$iterm getMTerm] getName] did not join $want"
    }
  }
}
puts "fill_decaps: $count decaps ([join [lmap {name n} $placed {list $n $name}] {, }]),\
  $refused tries refused by other nets' Metal1"
