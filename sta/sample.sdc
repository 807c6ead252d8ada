# ----------------------------------------------------------------------
# sample.sdc
# Input transitions and loads of the sample design
# ----------------------------------------------------------------------

# Off the grid in both axes, so every delay is interpolated
set_input_transition 0.1   [all_inputs]
set_load             0.005 [all_outputs]
