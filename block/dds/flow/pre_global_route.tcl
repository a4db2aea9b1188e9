# antennas first, so that the decaps fill the gaps that are left
set avrow_flow [file dirname [file normalize [info script]]]
source [file join $avrow_flow insert_antennas.tcl]
source [file join $avrow_flow insert_decaps.tcl]
