# Comparator constraints

# Inputs and outputs against one virtual clock
create_clock -name vclk -period 2.5
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# A gated cell falling asleep floats its output into a receiver whose side input
# already holds that receiver's output, so the disable arc into the receiver is a
# false path. Cut it on the sleep pin's edge alone, which keeps the wake-up path and
# the side input's own path timed.
set_false_path -fall_through [get_pins -of_objects [get_cells -filter "ref_name =~ cvg_*_f_*"] -filter "direction == input && name == S"]
set_false_path -rise_through [get_pins -of_objects [get_cells -filter "ref_name =~ cvg_*_h_*"] -filter "direction == input && name == S_B"]
