current_design gain_decode

# the decoder has no clock, so a virtual one times its pin-to-select paths
create_clock -name virtual -period 10.0

# the gain pins are static, so 2 ns on each side is a loose board and wiring budget that leaves
# 6 ns for two gate levels; the minimum delays of 0 leave the hold check to the decoder's own paths
set_input_delay -max 2.0 -clock virtual [all_inputs]
set_input_delay -min 0.0 -clock virtual [all_inputs]
set_output_delay -max 2.0 -clock virtual [all_outputs]
set_output_delay -min 0.0 -clock virtual [all_outputs]

# each select drives the gates of one gain-stage switch, at most 8 um by 0.5 um of pfet (about 40 fF)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.05 [all_outputs]
