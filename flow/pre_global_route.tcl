# Sourced before global routing, after the last detailed placement: the input antennas, when
# AVROW_INPUT_ANTENNAS is 1. The decaps follow after detailed routing (fill_decaps.tcl).
set avrow_flow [file dirname [file normalize [info script]]]
source [file join $avrow_flow settings.tcl]

set antennas [avrow_setting pre_global_route AVROW_INPUT_ANTENNAS]
if { $antennas ni {0 1} } {
  error "pre_global_route: AVROW_INPUT_ANTENNAS must be 0 or 1, not '$antennas'"
}
if { $antennas } {
  source [file join $avrow_flow insert_antennas.tcl]
}
