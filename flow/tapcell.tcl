# The distance defaults to 20 um, the reach of latch-up rules LU.a and LU.b. The kit's cells carry
# their own ties, so a block of them needs av_tap only where the library's users place it.
source [file join [file dirname [file normalize [info script]]] settings.tcl]

set distance [avrow_setting tapcell AVROW_TAP_DISTANCE]
if { ![string is double -strict $distance] || $distance <= 0 } {
  error "tapcell: AVROW_TAP_DISTANCE must be a distance in um above 0, not '$distance'"
}
tapcell -tapcell_master av_tap -distance $distance
