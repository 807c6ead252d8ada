# ----------------------------------------------------------------------
# dcalc.tcl
# Delay calculation of one arc at a set load
# ----------------------------------------------------------------------

read_liberty $::env(PLINTH_LIBERTY)
read_verilog $::env(PLINTH_NETLIST)
link_design  $::env(PLINTH_TOP)

set_input_transition $::env(PLINTH_SLEW) [all_inputs]
set_load             $::env(PLINTH_LOAD) [all_outputs]

report_dcalc -from $::env(PLINTH_FROM) -to $::env(PLINTH_TO) -digits 6
