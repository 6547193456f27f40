# ----------------------------------------------------------------------------
# constraint.sdc  Band search clocks, ports and crossings
# ----------------------------------------------------------------------------
current_design band_search

# ============================================================================
# Clocks
# ============================================================================
# 20.33 MHz reference, rounded down
create_clock -name ref_clk -period 49.18 [get_ports ref_clk]

# The counter is clocked at each trial code of a search. The bank's fastest,
# code 0 at the fast corner, runs at 170.5 MHz (reach bench), and 5 ns leaves
# 15 % over that for the corner crossings.
create_clock -name ring_clk -period 5.0 [get_ports ring_clk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ============================================================================
# Drivers and loads
# ============================================================================
set data_inputs [get_ports {pd search rst_n}]

set_driving_cell -lib_cell sg13g2_inv_2  -pin Y    [get_ports ref_clk]
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports ring_clk]
set_driving_cell -lib_cell sg13g2_inv_1  -pin Y    $data_inputs
set_load 0.01 [all_outputs]

# ============================================================================
# Ports
# ============================================================================
# a fifth of the reference period is left to the glue
set_output_delay -max 9.84 -clock ref_clk [all_outputs]
set_output_delay -min 0.0  -clock ref_clk [all_outputs]

# pd and rst_n clear registers at any time and search is synchronised, so
# each is held to the 2 ns of pin skew that the search request rule allows,
# with no hold check.
set_input_delay 0.0 -clock ref_clk $data_inputs
set_max_delay 2.0 -ignore_clock_latency -from $data_inputs
set_false_path -hold -from $data_inputs

# ============================================================================
# Crossings
# ============================================================================
# The ring count is read one reference cycle after the window closes, and
# the last gated ring edge can come up to one slow ring period (16.8 ns at
# code 31) after that edge, so the count is still for about 30 ns. The
# counter clear rises only while the ring clock is gated off and is released
# one reference cycle before the window opens, so the same bound holds its
# release clear of the counter's recovery time.
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks ring_clk] -to [get_clocks ref_clk]
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks ring_clk]
set_false_path -hold -from [get_clocks ring_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks ring_clk]
