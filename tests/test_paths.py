# ----------------------------------------------------------------------
# test_paths.py
# Timed paths against OpenSTA, with one real run
# ----------------------------------------------------------------------

import dataclasses
import json
import sys

import pytest

from conftest import CASES
from plinth.characterise.measure import PointResult
from plinth.config import ROOT, load
from plinth.datasheet import path_report, paths as timed
from plinth.datasheet.path_report import PathError, Stage, TimedPath
from plinth.datasheet.paths import LIMIT

SAMPLE = ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"
BUS    = CASES / "paths_bus.v"
CORNER = "typ_1p20V_25C"

# The enable path to y and the path to spare, as sta/paths.tcl reports them on
# tests/cases/paths_bus.v with the sample library
REPORT = """\
Startpoint: en (input port)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

Fanout         Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------------
                                  0.000000    0.000000 ^ input external delay
     2    0.008741    0.100000    0.000000    0.000000 ^ en (in)
                                                         en (net)
                      0.100000    0.000000    0.000000 ^ u1/A (sg13g2_inv_1)
     8    0.023835    0.089775    0.118675    0.118675 v u1/Y (sg13g2_inv_1)
                                                         enable (net)
                      0.089775    0.000000    0.118675 v u2/TE_B (sg13g2_ebufn_2)
     1    0.011934    0.034772    0.093419    0.212094 v u2/Z (sg13g2_ebufn_2)
                                                         bus (net)
                      0.034772    0.000000    0.212094 v u4/A (sg13g2_inv_1)
     1    0.005000    0.031438    0.041890    0.253984 ^ u4/Y (sg13g2_inv_1)
                                                         y (net)
                      0.031438    0.000000    0.253984 ^ y (out)
                                              0.253984   data arrival time
---------------------------------------------------------------------------------------------
(Path is unconstrained)


Startpoint: en (input port)
Endpoint: spare (output port)
Path Group: unconstrained
Path Type: max

Fanout         Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------------
                                  0.000000    0.000000 v input external delay
     2    0.007656    0.100000    0.000000    0.000000 v en (in)
                                                         en (net)
                      0.100000    0.000000    0.000000 v u1/A (sg13g2_inv_1)
     8    0.025436    0.120383    0.136628    0.136628 ^ u1/Y (sg13g2_inv_1)
                                                         enable (net)
                      0.120383    0.000000    0.136628 ^ u5/A (sg13g2_nand2_1)
     1    0.005000    0.061255    0.086739    0.223367 v u5/Y (sg13g2_nand2_1)
                                                         spare (net)
                      0.061255    0.000000    0.223367 v spare (out)
                                              0.223367   data arrival time
---------------------------------------------------------------------------------------------
(Path is unconstrained)


@end
"""

# Each of these arcs has one side state per output edge, so every entry of
# a real record holds one label.
LABELS = {
    ("sg13g2_inv_1", "A", "combinational"):         {"cell_rise": "-, A fall", "cell_fall": "-, A rise"},
    ("sg13g2_nand2_1", "A", "combinational"):       {"cell_rise": "B, A fall", "cell_fall": "B, A rise"},
    ("sg13g2_nand2_1", "B", "combinational"):       {"cell_rise": "A, B fall", "cell_fall": "A, B rise"},
    ("sg13g2_ebufn_2", "A", "combinational"):       {"cell_rise": "!TE_B, A rise", "cell_fall": "!TE_B, A fall"},
    ("sg13g2_ebufn_2", "TE_B", "three_state_enable"): {"cell_rise": "A, TE_B fall", "cell_fall": "!A, TE_B fall"},
}


@pytest.fixture(scope="module")
def library():
    return timed.read_library(SAMPLE)


def record(library, labels=LABELS, leave=()):
    """A sides record of one label per table, on the sample library's grids."""
    found = {}
    for (cell, related, kind), tables in labels.items():
        if (cell, related) in leave:
            continue
        timing = next(t for t in library[cell].timings if t.related == related and t.kind == kind and not t.when)
        winners = {name: [[label] * len(row) for row in timing.tables[name][2]] for name, label in tables.items()}
        found.setdefault(cell, []).append({"pin": timing.output, "related_pin": related, "timing_type": kind,
                                           "when": "", "winners": winners})
    return found


def garble(old, new):
    assert old in REPORT
    return REPORT.replace(old, new, 1)


# ----------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------

def test_report_gives_every_stage():
    first, second = path_report.read_report(REPORT)
    assert (first.start, first.start_edge, first.start_slew, first.end, first.end_edge, first.arrival) == \
        ("en", "rise", 0.1, "y", "rise", 0.253984)
    assert [stage.instance for stage in first.stages] == ["u1", "u2", "u4"]
    enable = first.stages[1]
    assert (enable.cell, enable.input, enable.output, enable.input_edge, enable.output_edge) == \
        ("sg13g2_ebufn_2", "TE_B", "Z", "fall", "fall")
    assert (enable.input_slew, enable.slew, enable.load, enable.fanout, enable.delay, enable.arrival, enable.net) == \
        (0.089775, 0.034772, 0.011934, 1, 0.093419, 0.212094, "bus")
    assert (second.end, second.end_edge, len(second.stages)) == ("spare", "fall", 2)


@pytest.mark.parametrize("text, message", [
    (garble("0.093419", "0.09I419"), "line 15"),
    (garble("                                                         bus (net)\n", ""), "is not a net line"),
    (garble("(Path is unconstrained)\n", "(Path is unconstrained)\nWarning: stray\n"), "'Warning: stray'"),
    (garble("@end\n", ""), "no end mark"),
    (garble("0.093419    0.212094", "0.093419    0.222094"), "not the 0.212094 ns"),
    (garble("Endpoint: y (output port)", "Endpoint: y (register)"), "is not an Endpoint line"),
    ("", "no end mark"),
    ("@end\n", "holds no path"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(PathError, match=message):
        path_report.read_report(text)


def path_of(end, arrival):
    return TimedPath(start="a", start_edge="rise", start_slew=0.1, start_net="a", end=end, end_edge="rise",
                     arrival=arrival, stages=[])


@pytest.mark.parametrize("arrivals, kept", [((0.3, 0.5, 0.4), ["b", "c"]), ((0.5, 0.3, 0.4), ["a", "c"]),
                                            ((0.4, 0.4, 0.5), ["c", "a"])])
def test_longest_keeps_the_largest_arrivals(arrivals, kept):
    found = [path_of(end, arrival) for end, arrival in zip("abc", arrivals)]
    assert [path.end for path in path_report.longest(found, 2)] == kept


def test_too_few_paths_fail():
    with pytest.raises(PathError, match="fewer than the 4"):
        path_report.longest([path_of(end, 0.1) for end in "abc"], 4)


def test_longest_takes_one_path_an_endpoint():
    found = [path_of("a", 0.5), path_of("b", 0.3), path_of("a", 0.4)]
    found[2].start = "c"
    assert [(path.start, path.end) for path in path_report.longest(found, 2)] == [("a", "a"), ("a", "b")]


def test_a_path_given_twice_fails():
    report = REPORT.replace("\n@end", "\n" + REPORT.split("\n\n\n")[0] + "\n\n\n@end")
    with pytest.raises(PathError, match="gives a path twice"):
        path_report.read_report(report)


# ----------------------------------------------------------------------
# Paths through a disable arc
# ----------------------------------------------------------------------
# The longest path of an endpoint may pass a disable arc, whose net then
# floats; the endpoint takes its longest other path.

def released_at(*names):
    def resolve_path(path):
        if path.start in names:
            raise timed.DisablePath(f"{path.start}: a disable arc")
    return resolve_path


def paths_of(*entries):
    found = []
    for start, end, arrival in entries:
        path = path_of(end, arrival)
        path.start = start
        found.append(path)
    return found


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_disable_path_is_passed_over_for_the_next_of_its_endpoint(order):
    entries = [("d", "y", 0.5), ("e", "y", 0.4), ("f", "z", 0.3)]
    chosen, released = timed.choose(paths_of(*(entries[k] for k in order)), 2, released_at("d"))
    assert [(path.start, path.end) for path in chosen] == [("e", "y"), ("f", "z")]
    assert [(path.start, reason) for path, reason in released] == [("d", "d: a disable arc")]


def test_endpoint_with_only_disable_paths_leaves_too_few():
    with pytest.raises(PathError, match="paths to 1 endpoints that can be simulated, fewer than the 2"):
        timed.choose(paths_of(("d", "y", 0.5), ("f", "z", 0.3)), 2, released_at("d"))


def test_other_resolve_faults_still_fail():
    def resolve_path(path):
        raise PathError("no arc")
    with pytest.raises(PathError, match="no arc"):
        timed.choose(paths_of(("a", "y", 0.5)), 1, resolve_path)


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------
# The error is OpenSTA's arrival less the simulated delay, over the
# simulated delay.

@pytest.mark.parametrize("arrival, passed", [(1.105, False), (0.895, False), (1.095, True), (0.905, True)])
def test_limit_holds_either_way(arrival, passed):
    result = timed.judge(path_of("y", arrival), 1.0)
    assert result.error == pytest.approx(arrival - 1.0)
    assert result.passed is passed


def test_limit_is_ten_percent():
    assert LIMIT == 0.10


def test_simulated_delay_must_be_positive():
    with pytest.raises(PathError, match="not positive"):
        timed.judge(path_of("y", 0.2), 0.0)


@pytest.mark.parametrize("errors, index", [((0.02, -0.07, 0.05), 1), ((-0.07, 0.02, 0.08), 2),
                                           ((0.08, -0.07, 0.02), 0), ((0.05, -0.05, 0.01), 0)])
def test_worst_is_the_largest_error_magnitude(errors, index):
    results = [timed.judge(path_of(end, 1.0 + error), 1.0) for end, error in zip("abc", errors)]
    assert timed.worst(results) is results[index]


def test_no_result_has_no_worst():
    with pytest.raises(PathError, match="no path"):
        timed.worst([])


# ----------------------------------------------------------------------
# Arrival along the path's own arcs
# ----------------------------------------------------------------------
# Two stages on tables whose four corners all differ, looked up off the
# grid in both axes. By hand, on slews 0.1 and 0.3 and loads 0.01 and
# 0.02, the first stage at slew 0.2 and load 0.015 gives the mean of the
# four corners, and the second takes the first's output slew, left of
# the grid, at load 0.02, the end of the last interval.

FIRST = {"cell_rise": ((0.1, 0.3), (0.01, 0.02), [[0.10, 0.14], [0.16, 0.22]]),
         "rise_transition": ((0.1, 0.3), (0.01, 0.02), [[0.05, 0.07], [0.09, 0.13]])}
SECOND = {"cell_fall": ((0.1, 0.3), (0.01, 0.02), [[0.20, 0.26], [0.30, 0.40]]),
          "fall_transition": ((0.1, 0.3), (0.01, 0.02), [[0.06, 0.08], [0.10, 0.16]])}


def stage_of(name, output_edge, load, tables, slew=0.5, delay=0.5):
    stage = Stage(instance=name, cell="c", input="A", output="Y", input_edge="fall", output_edge=output_edge,
                  input_slew=slew, slew=slew, load=load, fanout=1, delay=delay, arrival=0.0, net=name)
    stage.timing = timed.Timing(related="A", output="Y", kind="combinational", sense="negative_unate", when="",
                                tables=tables)
    stage.arc = "default"
    return stage


def two_stages():
    path = path_of("y", 1.0)
    path.start_slew = 0.2
    path.stages = [stage_of("u1", "rise", 0.015, FIRST), stage_of("u2", "fall", 0.02, SECOND)]
    return path


def test_own_arcs_by_hand():
    first, second = timed.along(two_stages())
    assert (first.input_slew, first.delay, first.slew) == pytest.approx((0.2, 0.155, 0.085))
    # second stage at slew 0.085, left of the grid, and load 0.02
    assert second.input_slew == pytest.approx(0.085)
    assert second.delay == pytest.approx(0.26 + (0.085 - 0.1) / 0.2 * (0.40 - 0.26))
    assert second.slew == pytest.approx(0.08 + (0.085 - 0.1) / 0.2 * (0.16 - 0.08))


def test_own_arcs_judged_and_opensta_set_beside():
    path = two_stages()
    stages = timed.along(path)
    own = stages[0].delay + stages[1].delay
    result = timed.judge(path, own / 1.05, stages=stages)
    assert result.own == pytest.approx(own) and result.error == pytest.approx(0.05)
    assert result.graph_error == pytest.approx(1.0 / (own / 1.05) - 1)
    assert result.passed and not timed.judge(path, own / 1.11, stages=stages).passed
    assert not timed.judge(path, own / 0.89, stages=stages).passed


def test_stage_without_its_arc_or_slew_table_fails():
    path = two_stages()
    path.stages[1].timing = None
    with pytest.raises(PathError, match="no arc was resolved"):
        timed.along(path)
    path = two_stages()
    del path.stages[0].timing.tables["rise_transition"]
    with pytest.raises(PathError, match="has no rise_transition"):
        timed.along(path)


def test_own_arcs_of_the_sample_meet_opensta_where_no_other_arc_enters(library):
    # en to spare: u1 has one input and u5's other input is held, so no other slew enters
    path = path_report.read_report(REPORT)[1]
    timed.resolve(path, library, record(library))
    stages = timed.along(path)
    for stage, own in zip(path.stages, stages):
        assert own.delay == pytest.approx(stage.delay, abs=2e-6)
        assert own.slew == pytest.approx(stage.slew, abs=2e-6)


# ----------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------

def test_stages_take_their_arcs_and_states(library):
    first, second = (timed.resolve(path, library, record(library)) for path in path_report.read_report(REPORT))
    assert [(stage.arc, stage.side) for stage in first.stages] == \
        [("default", {}), ("enable", {"A": 0}), ("default", {})]
    assert (second.stages[1].arc, second.stages[1].side) == ("default", {"B": 1})


def test_missing_sides_entry_fails(library):
    _, second = path_report.read_report(REPORT)
    with pytest.raises(PathError, match="no entry for sg13g2_nand2_1 A -> Y"):
        timed.resolve(second, library, record(library, leave={("sg13g2_nand2_1", "A")}))


def test_delay_of_no_arc_fails(library):
    _, second = path_report.read_report(REPORT)
    second.stages[1].delay += 0.001
    with pytest.raises(PathError, match="not the largest arc's lookup"):
        timed.resolve(second, library, record(library))


def xnor_stage(library, winner, when=""):
    """xnor2_1 B rising and Y falling, with the sides record holding one winner."""
    model = library["sg13g2_xnor2_1"]
    timing = next(t for t in model.timings if t.related == "B" and t.when == when)
    stage = Stage(instance="u9", cell="sg13g2_xnor2_1", input="B", output="Y", input_edge="rise",
                  output_edge="fall", input_slew=0.1, slew=0.05, load=0.005, fanout=1, delay=0.1, arrival=0.1,
                  net="n9")
    rows = timing.tables["cell_fall"][2]
    sides = {"sg13g2_xnor2_1": [{"pin": "Y", "related_pin": "B", "timing_type": "combinational", "when": when,
                                 "winners": {"cell_fall": [[winner] * len(row) for row in rows]}}]}
    return model, stage, timing, sides


def test_winner_of_the_other_edge_gives_the_state_the_edges_fix(library):
    model, stage, timing, sides = xnor_stage(library, "A, B fall")
    side, how = timed.side_state(model, stage, timing, "cell_fall", sides)
    assert side == {"A": 0}
    assert "of the other input edge" in how


def test_winner_of_the_path_edge_is_held(library):
    """0.1 ns lies nearest the sample grid's 0.0966 ns [4], and 5 fF nearest its 5.2 fF [4]."""
    model, stage, timing, sides = xnor_stage(library, "!A, B rise")
    assert timed.side_state(model, stage, timing, "cell_fall", sides) == ({"A": 0}, "sides cell_fall[4][4]")


@pytest.mark.parametrize("winner, message", [("A, B rise", "does not give the path's edges"),
                                             ("A B rise", "is not 'state, pin edge'"),
                                             ("C, B rise", "does not fit")])
def test_winner_that_does_not_fit_fails(library, winner, message):
    model, stage, timing, sides = xnor_stage(library, winner)
    with pytest.raises(PathError, match=message):
        timed.side_state(model, stage, timing, "cell_fall", sides)


def test_when_arc_takes_its_condition(library):
    model, stage, timing, sides = xnor_stage(library, "unused", when="!A")
    assert timed.side_state(model, stage, timing, "cell_fall", {}) == ({"A": 0}, "its condition")


# ----------------------------------------------------------------------
# Default arcs beside when arcs
# ----------------------------------------------------------------------

def test_when_arcs_of_the_ci_cells_cover_every_state(library):
    assert timed.uncovered_pairs(library, set(library)) == []


def test_a_state_without_a_when_arc_keeps_default_arcs(library):
    model = library["sg13g2_xnor2_1"]
    timings = [t for t in model.timings if not (t.related == "B" and t.when == "!A")]
    short = {"sg13g2_xnor2_1": dataclasses.replace(model, timings=timings)}
    assert timed.uncovered_pairs(short, {"sg13g2_xnor2_1"}) == [("sg13g2_xnor2_1", "Y", "B", "!A")]


def test_unknown_cell_fails(library):
    with pytest.raises(PathError, match="nokit_inv"):
        timed.uncovered_pairs(library, {"nokit_inv"})


def stage_at(library, delay_of):
    """xnor2_1 B rising and Y falling, OpenSTA's delay taken from one arc's lookup."""
    model = library["sg13g2_xnor2_1"]
    stage = Stage(instance="u9", cell="sg13g2_xnor2_1", input="B", output="Y", input_edge="rise",
                  output_edge="fall", input_slew=0.1, slew=0.05, load=0.005, fanout=1, delay=0.0, arrival=0.1,
                  net="n9")
    timing = next(t for t in model.timings if t.related == "B" and t.when == delay_of)
    stage.delay = timed._lookup(timing.tables["cell_fall"], stage.input_slew, stage.load)[0]
    return model, stage


def test_default_arcs_off_take_the_when_arc_of_the_path_edge(library):
    model, stage = stage_at(library, "!A")
    timing, table = timed.worst_arc(model, stage, default_arcs=False)
    assert (timing.when, table) == ("!A", "cell_fall")


def test_default_arcs_on_take_the_slower_default(library):
    model, stage = stage_at(library, "")
    timing, _ = timed.worst_arc(model, stage, default_arcs=True)
    assert timing.when == ""
    # the default holds the slower input edge, so it lies above the when arc of the path's edge
    _, when_stage = stage_at(library, "!A")
    assert stage.delay > when_stage.delay


def test_default_arcs_off_refuse_a_default_figure(library):
    model, stage = stage_at(library, "")
    with pytest.raises(PathError, match="not the largest arc's lookup"):
        timed.worst_arc(model, stage, default_arcs=False)


# ----------------------------------------------------------------------
# Match tolerance by hand
# ----------------------------------------------------------------------
# One interval, 0.1 to 0.5 ns by 0.01 to 0.05 pF, entries 0.10, 0.30,
# 0.20 and 0.60 ns. At its centre (0.3 ns, 0.03 pF) the slopes are
# 0.5 ns/ns and 7.5 ns/pF and the cross term is 12.5 ns/(ns pF), so a move
# of one half digit d = 0.5e-6 on both axes changes the lookup by
# 8 d + 12.5 d^2. The tolerance adds d and the precision 1e-7:
# 4.0e-6 + 3.125e-12 + 0.5e-6 + 0.1e-6 = 4.600003125e-6 ns. The value
# there is 0.3 ns, the mean of the four entries.

HAND_TABLE     = ((0.1, 0.5), (0.01, 0.05), ((0.10, 0.30), (0.20, 0.60)))
HAND_TOLERANCE = 4.600003125e-6


def test_match_tolerance_by_hand():
    value, tolerance = timed._lookup(HAND_TABLE, 0.3, 0.03)
    assert value == pytest.approx(0.3, abs=1e-12)
    assert tolerance == pytest.approx(HAND_TOLERANCE, abs=1e-12)


def hand_stage(library, offset):
    """inv_1 A rising and Y falling on the hand table, OpenSTA's delay offset from its lookup."""
    model = library["sg13g2_inv_1"]
    timing = next(t for t in model.timings if t.related == "A")
    timing = dataclasses.replace(timing, tables={**timing.tables, "cell_fall": HAND_TABLE})
    stage = Stage(instance="u1", cell="sg13g2_inv_1", input="A", output="Y", input_edge="rise",
                  output_edge="fall", input_slew=0.3, slew=0.05, load=0.03, fanout=1, delay=0.3 + offset,
                  arrival=0.3, net="n1")
    return dataclasses.replace(model, timings=[timing]), stage


@pytest.mark.parametrize("offset", [4.55e-6, -4.55e-6])
def test_delay_within_the_tolerance_matches(library, offset):
    model, stage = hand_stage(library, offset)
    assert timed.worst_arc(model, stage)[1] == "cell_fall"


@pytest.mark.parametrize("offset", [4.65e-6, -4.65e-6])
def test_delay_just_past_the_tolerance_fails(library, offset):
    model, stage = hand_stage(library, offset)
    with pytest.raises(PathError, match="not the largest arc's lookup"):
        timed.worst_arc(model, stage)


def test_nearest_entry_takes_the_lower_point_on_a_tie():
    assert [timed.nearest((0.1, 0.2, 0.4), value) for value in (0.05, 0.149, 0.15, 0.151, 0.9)] == [0, 0, 0, 1, 2]


# ----------------------------------------------------------------------
# Netlist, constraints and levels
# ----------------------------------------------------------------------

def test_netlist_gives_ports_and_pins():
    netlist = timed.read_netlist(BUS)
    assert netlist.ports == {"en": "input", "a": "input", "b": "input", "y": "output", "spare": "output",
                             **{f"d{k}": "output" for k in range(6)}}
    assert netlist.instances["u2"] == ("sg13g2_ebufn_2", {"A": "a", "TE_B": "enable", "Z": "bus"})
    assert netlist.on("bus") == [("u2", "Z"), ("u3", "Z"), ("u4", "A")]


@pytest.mark.parametrize("old, new, message", [("endmodule", "", "endmodule"),
                                               ("wire   enable, bus;", "assign bus = a;", "cannot read"),
                                               (".Y(spare)", ".Y(spare + 1)", "instance u5"),
                                               ("module sample", "module other", "not sample")])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    source = BUS.read_text()
    assert old in source
    path = tmp_path / "garbled.v"
    path.write_text(source.replace(old, new))
    with pytest.raises(PathError, match=message):
        timed.read_netlist(path)


def test_sdc_gives_slew_and_load(tmp_path):
    assert timed.read_sdc() == (0.1, 0.005)
    path = tmp_path / "other.sdc"
    path.write_text("set_input_transition 0.1 [all_inputs]\nset_load 0.005 [all_outputs]\nset_max_delay 1\n")
    with pytest.raises(PathError, match="cannot read"):
        timed.read_sdc(path)
    path.write_text("set_input_transition 0.1 [all_inputs]\n")
    with pytest.raises(PathError, match="needs both"):
        timed.read_sdc(path)


@pytest.mark.parametrize("share, failed", [(0.0199, False), (0.0201, True)])
def test_net_must_reach_its_rail(share, failed):
    path = path_report.read_report(REPORT)[1]
    values = {f"{moment}_{index}": level for index, (first, last) in enumerate([(1.2, 0), (0, 1.2), (1.2, 0)])
              for moment, level in (("first", first), ("last", last))}
    values["last_1"] = 1.2 * (1 - share)
    point = timed.level_check(path, 1.2)(PointResult(name="path", values=values))
    assert bool(point.failures) is failed


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Prints what ngspice prints for the path deck, with its delay measure failed
STUB = """\
import re, sys
deck = open(sys.argv[-1]).read()
print("@point path")
print("@span 1e-09")
print("@plot tran1")
print("@reached 1e-15")
for name in re.findall(r"^meas tran (path_\\w+)", deck, re.M):
    if name == "path_delay":
        print("Error: measure  path_delay  trig(TARG) : out of interval")
        print(" meas tran path_delay trig v(p0) val=0.6 rise=1 targ v(p3) val=0.6 rise=1 failed!")
    else:
        print(f"{name} = 1.2e-10")
print("@done path")
"""


@pytest.fixture
def sides_file(tmp_path, library):
    path = tmp_path / "sides.json"
    path.write_text(json.dumps(record(library)))
    return path


def test_failed_measure_fails(tmp_path, sides_file):
    stub = tmp_path / "stub-ngspice"
    stub.write_text(f"#!{sys.executable}\n" + STUB)
    stub.chmod(0o755)
    with pytest.raises(PathError, match="path_delay: measure failed"):
        timed.paths(SAMPLE, sides_file, BUS, CORNER, tmp_path / "run", count=1, workers=1, simulator=str(stub))


def test_missing_simulator_fails(tmp_path, sides_file):
    with pytest.raises(PathError, match="nospice: not found"):
        timed.paths(SAMPLE, sides_file, BUS, CORNER, tmp_path / "run", count=1, workers=1, simulator="nospice")


def test_enable_path_within_the_limit(tmp_path, sides_file):
    """One real run: the bus path, through an enable arc with the other driver off."""
    result = timed.paths(SAMPLE, sides_file, BUS, load().corner(CORNER), tmp_path / "run", count=1, workers=1)
    judged, = result.paths
    assert [stage.arc for stage in judged.path.stages] == ["default", "enable", "default"]
    # OpenSTA's longest path to y leaves u2 through its disable arc
    assert result.released and all("u2 (sg13g2_ebufn_2) TE_B -> Z: a disable arc" in reason
                                    for _, reason in result.released)
    assert result.released[0][0].arrival > judged.path.arrival
    deck = next((tmp_path / "run" / "runs").glob("worker-*/*.sp")).read_text()
    assert "XD" in deck and "SHOLD1" in deck
    assert abs(judged.error) <= LIMIT, f"error {100 * judged.error:+.2f} %"
    assert len(judged.arrivals) == 3 and judged.arrivals[-1] == pytest.approx(judged.spice, abs=1e-6)
