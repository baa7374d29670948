current_design ingmir_decoder

# the gain pins are static straps, so the clock is virtual and only bounds the decoder's paths.
# Its period is the decoder's share of a gain change: 10 ns from G0 and G1 to the tap enables,
# against the 100 ns edges that drive the pins and the tens of microseconds that A3 takes to
# settle on the new tap. With no input or output delay the hold slack is the shortest path and
# the setup slack the period less the longest one.
create_clock -name strap_clock -period 10
set_input_delay 0 -clock strap_clock [all_inputs]
set_output_delay 0 -clock strap_clock [all_outputs]

# pads and tap switches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
