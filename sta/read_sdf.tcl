# ----------------------------------------------------------------------
# read_sdf.tcl
# SDF read back onto the netlist, every arc's annotation
# ----------------------------------------------------------------------

read_liberty $::env(PLINTH_LIBERTY)
read_verilog $::env(PLINTH_NETLIST)
link_design  $::env(PLINTH_TOP)
read_sdc     $::env(PLINTH_SDC)
read_sdf     $::env(PLINTH_SDF)

report_annotated_delay -report_unannotated

source [file join [file dirname [info script]] arcs.tcl]
report_arcs $::env(PLINTH_DIGITS)
