current_design dds

set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.125 [get_ports {fcw[*]}]
set_input_delay -clock clk -max 0.625 [get_ports {fcw[*]}]

# rst_n is asserted asynchronously and released through the synchroniser, so it is a false path
set_false_path -from [get_ports rst_n]

# outputs
set_output_delay -clock clk -min 0 [get_ports {triangle[*] msb}]
set_output_delay -clock clk -max 0.625 [get_ports {triangle[*] msb}]
set_load 0.010 [all_outputs]
