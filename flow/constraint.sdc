current_design ingmir_decoder

# the gain pins are static straps, so a slow virtual clock only bounds the decoder's paths
create_clock -name strap_clock -period 100
set_input_delay 10 -clock strap_clock [all_inputs]
set_output_delay 10 -clock strap_clock [all_outputs]

# pads and tap switches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
