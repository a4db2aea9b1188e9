# Sourced by the project's own timing sessions once they have set avrow_prefix. It loads the
# routed block as signoff does, and every line that it prints starts with the prefix.

suppress_message STA 1212
foreach lib $::env(AVROW_LOAD_LIBS) {
  read_liberty $lib
}
read_db $::env(AVROW_LOAD_ODB)
read_spef $::env(AVROW_LOAD_SPEF)

# constraints after the tree
set ::clock_tree_built 1
set_cmd_units -time ns
source $::env(AVROW_LOAD_SDC)
foreach clock [all_clocks] {
  if { ![$clock is_virtual] } {
    set_propagated_clock $clock
  }
}

# the SDC's set_load reaches a net's reduced model only once the parasitics are read again
read_spef $::env(AVROW_LOAD_SPEF)

foreach clock [all_clocks] {
  puts "$avrow_prefix: clock [get_name $clock] [get_property $clock period]"
}

# a driver without parasitics is harmless only where it has no net, or a net without loads
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set partial 0
foreach line [split $annotation "\n"] {
  if { [regexp {^Found \d+ partially unannotated drivers} $line] } {
    set partial 1
    continue
  }
  if { ![regexp {^\s+(\S+)$} $line -> name] } {
    continue
  }
  if { $partial } {
    puts "$avrow_prefix: partial $name"
    continue
  }

  # a port's net has the port's name
  set net_name -
  set loads 0
  set pins [get_pins -quiet $name]
  if { [llength $pins] == 1 } {
    set net [get_nets -quiet -of_objects $pins]
  } else {
    set net [get_nets -quiet $name]
  }
  if { [llength $pins] > 1 } {
    set net_name ?
  } elseif { $net != {} && $net != "NULL" } {
    set net_name [get_name $net]
    set loads [expr { [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] - 1 }]
  }
  puts "$avrow_prefix: unannotated $name $net_name $loads"
}
puts "$avrow_prefix: annotation [string map {"\n" " "} [string trim $annotation]]"
