# ----------------------------------------------------------------------
# design_path.tcl
# One path of the design with its inputs held
# ----------------------------------------------------------------------

read_liberty $::env(PLINTH_LIBERTY)
read_verilog $::env(PLINTH_NETLIST)
link_design  $::env(PLINTH_TOP)
read_sdc     $::env(PLINTH_SDC)

# ---- default arcs beside when arcs
# plinth/datasheet/paths.py turns them off only where the when arcs cover every side state.
set sta_cond_default_arcs_enabled $::env(PLINTH_DEFAULT_ARCS)

# ---- every other input held at its level
foreach {port level} $::env(PLINTH_HELD) {
    set_case_analysis $level [get_ports $port]
}

# ---- the one path, by its edges
report_checks -unconstrained -path_delay max \
    -$::env(PLINTH_START_EDGE)_from [get_ports $::env(PLINTH_START)] \
    -$::env(PLINTH_END_EDGE)_to [get_ports $::env(PLINTH_END)] \
    -fields {input_pin slew capacitance fanout net} -digits 6 -format full -no_line_splits

puts "@end"
