# ----------------------------------------------------------------------
# paths.tcl
# Longest path to every endpoint, stage by stage
# ----------------------------------------------------------------------

read_liberty $::env(PLINTH_LIBERTY)
read_verilog $::env(PLINTH_NETLIST)
link_design  $::env(PLINTH_TOP)
read_sdc     $::env(PLINTH_SDC)

# ---- default arcs beside when arcs
# plinth/datasheet/paths.py turns them off only where the when arcs cover every side state.
set sta_cond_default_arcs_enabled $::env(PLINTH_DEFAULT_ARCS)

# ---- the longest paths of every endpoint
# The design has no clock, so every path is unconstrained. plinth/datasheet/paths.py
# ranks the endpoints by arrival and keeps the longest path of each that it can simulate.
report_checks -unconstrained -path_delay max \
    -group_path_count $::env(PLINTH_COUNT) -endpoint_path_count $::env(PLINTH_ENDPOINT_PATHS) \
    -fields {input_pin slew capacitance fanout net} -digits 6 -format full -no_line_splits

puts "@end"
