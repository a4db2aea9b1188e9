# Routing tracks of the DDS block, sourced by the flow's floorplan step (MAKE_TRACKS).
#
# Metal1 and Metal2 take the technology LEF's pitches: Metal1 is horizontal at y = j * 0.42 um
# and Metal2 vertical at x = k * 0.48 um, the grid that the kit's cells and avrow's cells put
# their pins on. The platform's make_tracks.tcl gives Metal1 a pitch of 0.48 um and Metal2 one
# of 0.42 um, the two swapped, so there a pin's access points depend on where its cell sits
# against the tracks. Both directions are made on each layer; the router uses the preferred one
# for wires and the other for pin access. The offsets count from the die's origin at (0, 0), and
# config.mk puts the core's origin on a multiple of both pitches.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

# the platform's lines from Metal3 up
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
