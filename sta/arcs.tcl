# ----------------------------------------------------------------------
# arcs.tcl
# report_dcalc of every cell arc, each edge named
# ----------------------------------------------------------------------
# report_dcalc prints no when condition, so each edge of a cell is named
# on a line of its own before OpenSTA's per-edge report. The per-edge
# procedure and parse_scene are those behind report_dcalc in OpenSTA 3.1.

proc report_arcs {digits} {
    array set keys {}
    set scene [sta::parse_scene keys]
    set edges 0
    foreach instance [get_cells -hierarchical *] {
        set name [get_full_name $instance]
        foreach pin [get_pins -of_objects $instance] {
            foreach vertex [$pin vertices] {
                set iter [$vertex out_edge_iterator]
                while {[$iter has_next]} {
                    set edge [$iter next]
                    set role [$edge role]
                    if {$role eq "wire"} {
                        continue
                    }
                    set from [get_name [[$edge from_pin] port]]
                    set to   [get_name [[$edge to_pin] port]]
                    foreach analysis {max min} {
                        puts [join [list "Edge:" $name $from $to $role [$edge cond] $analysis] "\t"]
                        sta::report_edge_dcalc $edge $scene $analysis $digits
                    }
                    incr edges
                }
                $iter finish
            }
        }
    }
    puts "Edges: $edges"
}
