# ----------------------------------------------------------------------
# sdf_grid.sdc
# Input slew and load on grid points of inv_1
# ----------------------------------------------------------------------

# 0.174 ns is a point of index_1 and 0.039 pF of index_2
set_input_transition 0.174 [all_inputs]
set_load             0.039 [all_outputs]
