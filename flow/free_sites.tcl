# true when [x0, x1) in row overlaps no placed instance
proc avrow_free { block row x0 x1 } {
  set box [$row getBBox]
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] } {
      continue
    }
    set ib [$inst getBBox]
    if { [$ib yMin] < [$box yMax] && [$ib yMax] > [$box yMin]
         && [$ib xMin] < $x1 && [$ib xMax] > $x0 } {
      return 0
    }
  }
  return 1
}
