create_clock -name clk -period 5 [get_ports clk]
