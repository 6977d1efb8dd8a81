# heron_ctrl at 100 MHz
current_design heron_ctrl

create_clock -name clk -period 10.0 [get_ports clk]

# drivers and loads
# A sky130_fd_sc_hd__buf_2 stands for every driver, since the core's ARM and HIT drivers are at
# least as strong and pads and the encoder drive through kit buffers. Every output drives one
# sky130_fd_sc_hd__buf_2 a short wire away.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# asynchronous inputs
# HIT and ARM come from the analog core and TEST and READ from a pad or the encoder, all at any
# phase of CLK, and each enters a two-stage synchroniser. RST_N is asserted at once and released
# through its own synchroniser. Half a period keeps the wire to the first stage short, and no hold
# check applies because no edge of CLK launches them.
set asynchronous_inputs [get_ports {hit arm test read rst_n}]
set_input_delay -clock clk -max 5.0 $asynchronous_inputs
set_input_delay -clock clk -min 0.0 $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# serial data in
# SDI comes from a pad or the encoder and enters the shift register without a synchroniser, so it
# must be launched on CLK. Half a period covers the source's clock-to-output, its kit buffer and
# the wire, and it may change right at the edge.
set_input_delay -clock clk -max 5.0 [get_ports sdi]
set_input_delay -clock clk -min 0.0 [get_ports sdi]

# core controls
# CLR, RSTA, ZPRE, ZFAST and ZHOLD reach the core through kit buffers, and the core samples none of
# them on CLK. Half a period keeps each one within the clock cycle it was decoded in, so that CLR
# follows a synchronised HIT by a fixed count of clocks.
set core_controls [get_ports {clr rsta zpre zfast zhold}]
set_output_delay -clock clk -max 5.0 $core_controls
set_output_delay -clock clk -min 0.0 $core_controls

# serial data out
# The read-out takes SDO on the next edge of CLK, after its kit buffer and the wire. Its hold asks
# for nothing beyond our own clock-to-output.
set_output_delay -clock clk -max 5.0 [get_ports sdo]
set_output_delay -clock clk -min 0.0 [get_ports sdo]

# reset to the outputs
# RST_N reaches every output through a gate as well, so that the core controls take their reset
# levels at once, with no clock running. That assertion path has no timing against CLK. The
# release is timed, by the recovery and removal checks of the flip-flops behind the synchroniser.
set_false_path -from [get_ports rst_n] -to [all_outputs]
