# Run by clock_target.py in openroad, from the run folder. Every line that the script reads
# starts with "clock_target:" or lies between a begin and an end line.

set avrow_prefix clock_target
source [file join [file dirname [file normalize [info script]]] load_routed.tcl]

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
