###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fb_clk}]\
    -to [get_clocks {ref_clk}] 5.0000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
