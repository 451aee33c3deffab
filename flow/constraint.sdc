# ============================================================================
# constraint.sdc -- timing constraints of seacross_logic
# ============================================================================
current_design seacross_logic

set clock_period   100.0
set strobe_period   40.0
set output_budget   20.0
set crossing_bound  20.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# Each event strobe clocks its own Gray counter. The period is the shortest
# spacing of two strobes of one direction, and the high time their shortest
# pulse.
create_clock -name clk   -period $clock_period  [get_ports clk]
create_clock -name ev_up -period $strobe_period -waveform {0 20} [get_ports ev_up]
create_clock -name ev_dn -period $strobe_period -waveform {0 20} [get_ports ev_dn]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  0.0                 -clock clk [get_ports rst_n]
set_output_delay -max $output_budget -clock clk [all_outputs]
set_output_delay -min 0.0            -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# The strobe counts reach the clk domain only through two-flop synchronisers
# (strobe_sync and, through the pending compare, wake_sync). Instead of clock
# groups, these paths keep a bound of half the shortest strobe spacing, so
# that every Gray bit has settled before the next count. Their hold check is
# meaningless between unrelated clocks and is removed.
set_max_delay $crossing_bound -ignore_clock_latency \
  -from [get_clocks {ev_up ev_dn}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {ev_up ev_dn}] -to [get_clocks clk]

# rst_n clears reset_sync at once and is released through it. It also clears
# the Gray counters directly, and a count taken as that release races a strobe
# is absorbed during the hold after reset, so no path from rst_n is timed.
set_false_path -from [get_ports rst_n]
