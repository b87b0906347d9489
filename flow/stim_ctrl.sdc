# stim_ctrl at 100 kHz, in ns and pF

set clk_period 10000.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# As in ramp_ctrl, the gated clock stays clk, traced through the AND after the enable
# latch, so that OpenSTA infers the gating check there.

# drive and load
set feedback [get_ports {pha_fb phb_fb dump_fb dis_fb}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en done stim width[*] pol}]

# the down-shifters' output inverters, as in ramp_ctrl
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $feedback

# Each output drives one level shifter's input inverter. BUSY leaves the macro, so it
# gets twice the load.
set_load 0.010 $outputs
set_load 0.020 [get_ports busy]

# gate feedback, a few ns after either CLK edge
set_input_delay -clock clk -max 10.0 $feedback
set_input_delay -clock clk -min 1.0 $feedback
set_input_delay -clock clk -clock_fall -add_delay -max 10.0 $feedback
set_input_delay -clock clk -clock_fall -add_delay -min 1.0 $feedback

# DONE is ramp_ctrl's, within the 50 ns that its outputs have after the rising edge
set_input_delay -clock clk -max 50.0 [get_ports done]
set_input_delay -clock clk -min 1.0 [get_ports done]

# EN, STIM, WIDTH, POL and the outputs get CLK as their reference. The exceptions below
# replace what these delays alone would check.
set_input_delay -clock clk 0.0 [get_ports {en stim width[*] pol}]
set_output_delay -clock clk -max 0.0 $outputs

# The level shifters take the outputs whenever they move. Every output must settle
# within 50 ns of the CLK edge that moves it, as in ramp_ctrl.
set_max_delay 50.0 -from [get_clocks clk] -to $outputs

# EN's fall clears everything at once, and its release reaches the sequencer only
# through the STIM synchroniser while the clock gate is shut. STIM itself meets only the
# synchroniser's first stage. We bound both wires and drop their hold checks.
set_max_delay 50.0 -from [get_ports {en stim}] -ignore_clock_latency
set_false_path -hold -from [get_ports {en stim}]

# WIDTH and POL are held from before STIM rises and are taken two edges after it. Same
# treatment, with a period's bound.
set_max_delay $clk_period -from [get_ports {width[*] pol}] -ignore_clock_latency
set_false_path -hold -from [get_ports {width[*] pol}]
