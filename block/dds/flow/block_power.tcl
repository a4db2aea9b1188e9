# Run by block_power.py in openroad, from the run folder. Every line that the script reads
# starts with "block_power:" or lies between a begin and an end line.

set avrow_prefix block_power
source [file join [file dirname [file normalize [info script]]] load_routed.tcl]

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
