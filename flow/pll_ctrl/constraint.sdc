# pll_ctrl timing on the 50 MHz reference

current_design pll_ctrl

# Clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# fb_clk only clocks the Gray counter of feedback edges. The fastest band at 2VDD/3, divided by the least
# N of 10, gives about 140 MHz at ss and 280 MHz at ff. One period serves every view, so we take 5 ns for
# the slow views. The fast view's slack of over 1.4 ns shows that its path also fits in 3.6 ns.
create_clock -name fb_clk -period 5.0 [get_ports fb_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set bus_outputs [get_ports {reg_rdata[*] locked lock_lost cal_fail}]

# The processor's bus launches and captures on ref_clk. We allow it 8 ns (40 % of the period) on each side
# for its own register, the tile's wiring and its read multiplexer, which leaves 12 ns inside pll_ctrl for a
# write and 4 ns for the combinational read from reg_addr to reg_rdata. Its earliest change is a bus
# register's clock-to-output of 1 ns, and its capture register holds for at most 0.5 ns.
set_input_delay -clock ref_clk -max 8.0 $bus_inputs
set_input_delay -clock ref_clk -min 1.0 $bus_inputs
set_output_delay -clock ref_clk -max 8.0 $bus_outputs
set_output_delay -clock ref_clk -min -0.5 $bus_outputs

# vc_window decides within 5 ns of the falling reference edge
set_input_delay -clock ref_clk -clock_fall -max 5.0 [get_ports {vc_low vc_high}]
set_input_delay -clock ref_clk -clock_fall -min 0.0 [get_ports {vc_low vc_high}]

# The band, divider and loop controls drive switches in the analog blocks. We budget 10 ns for their
# level shift and wiring, so a new code settles well before the next reference edge.
set analog_outputs [get_ports {band[*] div_m[*] preset enable}]
set_output_delay -clock ref_clk -max 10.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# Asynchronous inputs
# up and dn are the detector's pulses and rst_n is the tile's reset. All are asynchronous to ref_clk and each
# is taken through a two-flop synchroniser. We bound them to half a period instead of a false path, so
# that the first stage stays near its port, and drop their hold check, which has no meaning here.
set async_inputs [get_ports {up dn rst_n}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Feedback count crossing
# The Gray count of fb_clk is sampled by a two-flop synchroniser on ref_clk. Only one bit moves at a time,
# so the paths need only arrive within the fast clock's period and have no hold relation.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
