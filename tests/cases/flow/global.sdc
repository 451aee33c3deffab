current_design seacross_logic
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_false_path -hold\
    -from [list [get_clocks {ev_dn}]\
           [get_clocks {ev_up}]]\
    -to [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
