current_design seacross_logic
create_clock -name clk -period 100.0000 [get_ports {clk}]
