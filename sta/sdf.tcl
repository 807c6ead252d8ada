# ----------------------------------------------------------------------
# sdf.tcl
# SDF of a mapped netlist and its delay calculation
# ----------------------------------------------------------------------

read_liberty $::env(PLINTH_LIBERTY)
read_verilog $::env(PLINTH_NETLIST)
link_design  $::env(PLINTH_TOP)
read_sdc     $::env(PLINTH_SDC)

# No timestamp, so that the file repeats run to run
write_sdf -digits $::env(PLINTH_DIGITS) -no_timestamp $::env(PLINTH_SDF)

source [file join [file dirname [info script]] arcs.tcl]
report_arcs $::env(PLINTH_DIGITS)
