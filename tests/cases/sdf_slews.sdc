# ----------------------------------------------------------------------
# sdf_slews.sdc
# Unequal rise and fall input slews, off the grid
# ----------------------------------------------------------------------

# A non-unate arc then sees two input slews for one output edge
set_input_transition -rise 0.05 [all_inputs]
set_input_transition -fall 0.3  [all_inputs]
set_load             0.005 [all_outputs]
