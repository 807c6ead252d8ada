# ----------------------------------------------------------------------
# sdf_slews_swapped.sdc
# Unequal input slews of sdf_slews.sdc, rise and fall swapped
# ----------------------------------------------------------------------

# The slower arc of each output edge moves to the other input edge
set_input_transition -rise 0.3  [all_inputs]
set_input_transition -fall 0.05 [all_inputs]
set_load             0.005 [all_outputs]
