# Constraints of trim_logic, the trim and spread logic of the ishi-tick clock macro

current_design trim_logic

# Clock
# The ring runs at about 160 MHz at the fast corner and the top code, range 3 and fine code 63
# (6.3 ns, and 6.2 ns at spread code 31), so 6 ns covers every code. Ring jitter is tens of picoseconds; the setup uncertainty is
# mostly margin.
set clk_period 6.0
create_clock -name clk_trim -period $clk_period [get_ports clk_trim]
set_clock_uncertainty -setup 0.25 [get_clocks clk_trim]
set_clock_uncertainty -hold 0.05 [get_clocks clk_trim]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous control inputs
# window, start, en, ssc_en and ssc_depth come from outside the ring's clock domain and are sampled
# by two-stage synchronisers, and rst_n is released through the reset synchronisers. No cycle relation exists, so
# a quarter-cycle bound on the wire to the first stage replaces the clocked check, and there is no
# hold check. The zero input delay only names their clock; the bound overrides it.
set async_inputs [get_ports {window start en ssc_en ssc_depth[*] rst_n}]
set_input_delay 0.0 -clock clk_trim $async_inputs
set_max_delay 1.5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Stored code
# load and code_in select a stored code for the DAC with no clock in the path, so that it reaches
# the DAC while the ring is stopped. They are static while used, so the level path is bounded
# (less the output budget below) and has no hold check.
set code_inputs [get_ports {load code_in[*]}]
set_input_delay 0.0 -clock clk_trim $code_inputs
set_max_delay 4.0 -from $code_inputs -to [get_ports {code[*]}]
set_false_path -hold -from $code_inputs

# Outputs
# code and spread set the DACs' switches, and done, busy and spread_centred are read by the chip's
# controller, none of them on clk_trim. A quarter-cycle budget keeps every output settled early in the ring's cycle.
set_output_delay -max 1.5 -clock clk_trim [all_outputs]
set_output_delay -min 0.0 -clock clk_trim [all_outputs]
