# Run by block_power.py in openroad, from the run folder. Every line that the script reads
# starts with "block_power:" or lies between a begin and an end line.

foreach lib $::env(AVROW_POWER_LIBS) {
  read_liberty $lib
}
read_db $::env(AVROW_POWER_ODB)
read_spef $::env(AVROW_POWER_SPEF)

# constraints after the tree
set ::clock_tree_built 1
set_cmd_units -time ns
source $::env(AVROW_POWER_SDC)
foreach clock [all_clocks] {
  if { ![$clock is_virtual] } {
    set_propagated_clock $clock
  }
}

# the SDC's set_load reaches a net's reduced model only once the parasitics are read again
read_spef $::env(AVROW_POWER_SPEF)

foreach clock [all_clocks] {
  puts "block_power: clock [get_name $clock] [get_property $clock period]"
}

# drivers without parasitics, of which only those on a net with loads count
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set partial 0
foreach line [split $annotation "\n"] {
  if { [regexp {^Found \d+ unannotated drivers} $line] } {
    set partial 0
  } elseif { [regexp {^Found \d+ partially unannotated drivers} $line] } {
    set partial 1
  } elseif { [regexp {^\s+(\S+)$} $line -> name] && $partial } {
    puts "block_power: partial parasitics $name"
  } elseif { [regexp {^\s+(\S+)$} $line -> name] } {
    # a port's net has the port's name
    set pin [get_pins -quiet $name]
    if { $pin != {} } {
      set net [get_nets -quiet -of_objects $pin]
    } else {
      set net [sta::find_net $name]
    }
    if { $net != {} && $net != "NULL" } {
      set ends [expr { [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] }]
      if { $ends > 1 } {
        puts "block_power: no parasitics $name [get_name $net]"
      }
    }
  }
}

puts "block_power: begin activity"
read_vcd -scope $::env(AVROW_POWER_SCOPE) $::env(AVROW_POWER_VCD)
puts "block_power: end activity"

puts "block_power: begin power"
report_power -digits 5
puts "block_power: end power"

puts "block_power: begin annotation"
report_activity_annotation
puts "block_power: end annotation"

report_activity_annotation -report_unannotated > unannotated.txt
puts "block_power: done"
