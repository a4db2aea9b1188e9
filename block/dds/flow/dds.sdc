current_design dds

# The clock target: the shortest period at which the block of `make block` at 2.5 ns closed at the
# slow corner (1.6899 ns, `make sta` on the tree of commit df34fbb), plus a margin of 50 ps for
# signoff's extraction at the kit's maximum RC, rounded up to 10 ps
set clk_period 1.74
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets count from the mean clock arrival at the registers. Before the clock tree is built
# this is plain -clock clk; the flow reads this file again after the tree (post_cts.tcl).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# inputs, 5% and 25% of the period
set_input_delay {*}$outside -min [expr { 0.05 * $clk_period }] [get_ports {fcw[*] rst_n}]
set_input_delay {*}$outside -max [expr { 0.25 * $clk_period }] [get_ports {fcw[*] rst_n}]

# rst_n is asserted asynchronously and released through the two-stage synchroniser, so its
# recovery and removal at the synchroniser are not timed as a clocked path; its delay from the
# pin is held within one period instead, and it has no hold check
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $clk_period
set_false_path -hold -from [get_ports rst_n]

# outputs, up to 25% of the period
set_output_delay {*}$outside -min 0 [get_ports {triangle[*] msb}]
set_output_delay {*}$outside -max [expr { 0.25 * $clk_period }] [get_ports {triangle[*] msb}]
