# Metal1 and Metal2 take the technology LEF's pitches, the grid of the cells' pins: Metal1 at
# 0.42 um in y and Metal2 at 0.48 um in x. The platform's file swaps the two pitches. Both grids
# start at the lowest row's origin, so the pins stay on the tracks whatever the floorplan.
# make_tracks counts its offsets from the die's origin.
set block [ord::get_db_block]
set rows [$block getRows]
if { $rows == {} } {
  error "make_tracks: the block has no rows"
}
set dbu [$block getDbUnitsPerMicron]
set origin_x {}
set origin_y {}
foreach row $rows {
  lassign [$row getOrigin] x y
  if { $origin_y == {} || $y < $origin_y } {
    set origin_x $x
    set origin_y $y
  }
}
set die [$block getDieArea]
set x_offset [expr { (($origin_x - [$die xMin]) % round(0.48 * $dbu)) / double($dbu) }]
set y_offset [expr { (($origin_y - [$die yMin]) % round(0.42 * $dbu)) / double($dbu) }]
make_tracks Metal1 -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
make_tracks Metal2 -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42

# the platform's tracks from Metal3 up
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
