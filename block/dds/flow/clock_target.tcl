# Run by clock_target.py in openroad, from the run folder. Every line that the script reads
# starts with "clock_target:" or lies between a begin and an end line.

suppress_message STA 1212
foreach lib $::env(AVROW_STA_LIBS) {
  read_liberty $lib
}
read_db $::env(AVROW_STA_ODB)
read_spef $::env(AVROW_STA_SPEF)

# constraints after the tree, as signoff reads them
set ::clock_tree_built 1
set_cmd_units -time ns
source $::env(AVROW_STA_SDC)
foreach clock [all_clocks] {
  if { ![$clock is_virtual] } {
    set_propagated_clock $clock
  }
}

# the SDC's set_load reaches a net's reduced model only once the parasitics are read again
read_spef $::env(AVROW_STA_SPEF)

foreach clock [all_clocks] {
  puts "clock_target: clock [get_name $clock] [get_property $clock period]"
}

# a driver without parasitics is harmless only where it has no net, or a net without loads
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
  if { ![regexp {^\s+(\S+)$} $line -> name] } {
    continue
  }
  set pins [get_pins -quiet $name]
  if { $pins == {} } {
    set pins [get_ports -quiet $name]
  }
  set net_name -
  set loads 0
  if { [llength $pins] == 1 } {
    set net [get_nets -quiet -of_objects $pins]
    if { $net != {} && $net != "NULL" } {
      set net_name [get_name $net]
      set loads [expr { [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] - 1 }]
    }
  } else {
    set net_name ?
  }
  puts "clock_target: unannotated $name $net_name $loads"
}
puts "clock_target: annotation [string map {"\n" " "} [string trim $annotation]]"

puts "clock_target: begin setup"
report_checks -path_delay max -format end -digits 4 -group_path_count 100000 -endpoint_path_count 1
puts "clock_target: end setup"
puts "clock_target: begin hold"
report_checks -path_delay min -format end -digits 4 -group_path_count 100000 -endpoint_path_count 1
puts "clock_target: end hold"

# the timer's own worst, which the parsed endpoints must reproduce
puts "clock_target: worst setup [format %.6f [expr { [sta::worst_slack_cmd max] * 1e9 }]]"
puts "clock_target: worst hold [format %.6f [expr { [sta::worst_slack_cmd min] * 1e9 }]]"
puts "clock_target: done"
