# ramp_ctrl at 100 kHz, in ns and pF

set clk_period 10000.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# We leave the gated clock as clk, traced through the AND after the enable latch. A
# generated clock on the AND's output would stop OpenSTA inferring the gating check there.

# drive and load
set feedback [get_ports {ph1_fb ph1e_fb ph2_fb ph2e_fb}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en code[*]}]

# The down-shifter's output inverter (0.5/1 um) is a little weaker than sg13g2_inv_1,
# the smallest cell in the library.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $feedback

# Each output drives one level shifter's input inverter (0.5/1 um) at the core's bottom
# edge. DONE leaves the macro, so it gets twice the load.
set_load 0.010 $outputs
set_load 0.020 [get_ports done]

# gate feedback, a few ns after either CLK edge
set_input_delay -clock clk -max 10.0 $feedback
set_input_delay -clock clk -min 1.0 $feedback
set_input_delay -clock clk -clock_fall -add_delay -max 10.0 $feedback
set_input_delay -clock clk -clock_fall -add_delay -min 1.0 $feedback

# EN, CODE and the outputs get CLK as their reference. The exceptions below replace
# what these delays alone would check.
set_input_delay -clock clk 0.0 [get_ports {en code[*]}]
set_output_delay -clock clk -max 0.0 $outputs

# The level shifters take the outputs whenever they move, so there is no full-period
# check. Every output must settle within 50 ns of the CLK edge that moves it, 1% of the
# half period, the share we allow the level shifters' own edges.
set_max_delay 50.0 -from [get_clocks clk] -to $outputs

# EN's fall clears everything at once, and its release is seen only through the
# synchroniser while the clock gate is shut. We bound its wires and drop its hold checks.
set_max_delay 50.0 -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]

# CODE is held from before EN rises until DONE, and the counter takes it at the first
# RESET edge, more than a clock after the release. Same treatment, with a period's bound.
set_max_delay $clk_period -from [get_ports {code[*]}] -ignore_clock_latency
set_false_path -hold -from [get_ports {code[*]}]
