# ----------------------------------------------------------------------
# test_sdf.py
# SDF parse-back, matching and OpenSTA's read_sdf
# ----------------------------------------------------------------------

import copy
import re
from collections import Counter

import pytest

from conftest import without_timing
from plinth.cli import main
from plinth.config import ROOT
from plinth.datasheet import readback, sdf, sta
from plinth.datasheet.verilog import written_tables

SAMPLE   = ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CASES    = ROOT / "tests" / "cases"
INVERTER = CASES / "sdf_inverter.v"
MIXED    = CASES / "sdf_mixed.v"
GRID     = CASES / "sdf_grid.sdc"
SLEWS    = CASES / "sdf_slews.sdc"
SWAPPED  = CASES / "sdf_slews_swapped.sdc"

# grid point of sdf_grid.sdc
SLEW = 0.174
LOAD = 0.039

HEADER = '(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "case")\n (DIVIDER /)\n (TIMESCALE 1ns)\n'


def sdf_text(*entries, cell="sg13g2_xnor2_1", instance="compare", header=HEADER):
    body = "\n".join(f"    {entry}" for entry in entries)
    return (f'{header} (CELL\n  (CELLTYPE "{cell}")\n  (INSTANCE {instance})\n  (DELAY\n   (ABSOLUTE\n'
            f"{body}\n   )\n  )\n )\n)\n")


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def test_cond_iopaths_are_told_apart():
    text = sdf_text("(COND (B == 1'b0) (IOPATH A Y (0.093::0.095) (0.077::0.079)))",
                    "(IOPATH A Y (0.102::0.103) (0.103::0.105))",
                    "(COND (B == 1'b1) (IOPATH A Y (0.100::0.101) (0.105::0.108)))")
    found = readback.parse_sdf(text).iopaths
    assert sorted(found) == [("compare", "", "A", "Y", ""), ("compare", "", "A", "Y", "(B==1'b0)"),
                             ("compare", "", "A", "Y", "(B==1'b1)")]
    assert found[("compare", "", "A", "Y", "(B==1'b0)")].values["01"].maximum == 0.095
    assert found[("compare", "", "A", "Y", "")].values["01"].maximum == 0.103
    assert found[("compare", "", "A", "Y", "(B==1'b1)")].values["10"].minimum == 0.105


def test_edge_iopaths_are_told_apart():
    text = sdf_text("(IOPATH (posedge A) Y (0.101::0.102) (0.103::0.104))",
                    "(IOPATH (negedge A) Y (0.201::0.202) (0.203::0.204))",
                    "(COND (B == 1'b1) (IOPATH (posedge A) Y (0.301::0.302) (0.303::0.304)))")
    found = readback.parse_sdf(text).iopaths
    assert sorted(found) == [("compare", "negedge", "A", "Y", ""), ("compare", "posedge", "A", "Y", ""),
                             ("compare", "posedge", "A", "Y", "(B==1'b1)")]
    assert found[("compare", "posedge", "A", "Y", "")].values["10"].maximum == 0.104
    assert found[("compare", "negedge", "A", "Y", "")].values["01"].minimum == 0.201
    assert found[("compare", "posedge", "A", "Y", "(B==1'b1)")].label() == \
        "compare COND (B == 1'b1) IOPATH (posedge A) Y"


@pytest.mark.parametrize("first, second", [
    ("(IOPATH A Y (0.1::0.1) (0.1::0.1))", "(IOPATH (negedge A) Y (0.2::0.2) (0.2::0.2))"),
    ("(IOPATH (posedge A) Y (0.2::0.2) (0.2::0.2))", "(IOPATH A Y (0.1::0.1) (0.1::0.1))"),
])
def test_plain_and_edge_iopath_of_one_arc_fail(first, second):
    """read_sdf would keep whichever comes later for the arcs of that edge."""
    with pytest.raises(readback.SdfError, match="both stand for the same arcs"):
        readback.parse_sdf(sdf_text(first, second))


def test_comments_are_skipped():
    header = HEADER.replace(" (TIMESCALE 1ns)\n", " (TIMESCALE 1ns)\n // a note\n /* and\n another */\n")
    text = sdf_text("(IOPATH A Y (0.1::0.1) (0.2::0.2)) // after", header=header)
    (path,) = readback.parse_sdf(text).iopaths.values()
    assert path.values["10"].maximum == 0.2
    assert path.line == text.splitlines().index("    (IOPATH A Y (0.1::0.1) (0.2::0.2)) // after") + 1


@pytest.mark.parametrize("second", [
    "(IOPATH A Y (0.2::0.2) (0.2::0.2))",
    "(COND (B==1'b1) (IOPATH A Y (0.2::0.2) (0.2::0.2)))",
])
def test_repeated_key_fails(second):
    """Blanks in a condition do not tell two IOPATHs apart, as in OpenSTA's read_sdf (R7)."""
    first = "(COND (B == 1'b1) (IOPATH A Y (0.1::0.1) (0.1::0.1)))" if "COND" in second else \
        "(IOPATH A Y (0.1::0.1) (0.1::0.1))"
    with pytest.raises(readback.SdfError, match="given twice"):
        readback.parse_sdf(sdf_text(first, second))


@pytest.mark.parametrize("values, expected", [
    ("(0.1::0.1)", (0.1,) * 6),
    ("(0.1::0.1) (0.2::0.2)", (0.1, 0.2, 0.1, 0.1, 0.2, 0.2)),
    ("(0.1::0.1) (0.2::0.2) (0.3::0.3)", (0.1, 0.2, 0.3, 0.1, 0.3, 0.2)),
    ("(0.1::0.1) (0.2::0.2) (0.3::0.3) (0.4::0.4) (0.5::0.5) (0.6::0.6)", (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)),
])
def test_value_lists_fill_the_six_transitions(values, expected):
    """IEEE 1364 14.3.1: 01, 10, 0z, z1, 1z, z0 from one, two, three or six values."""
    (path,) = readback.parse_sdf(sdf_text(f"(IOPATH TE_B Z {values})", cell="sg13g2_ebufn_2")).iopaths.values()
    assert tuple(path.values[t].maximum for t in readback.TRANSITIONS) == expected


def test_single_number_and_timescale():
    header = HEADER.replace("(TIMESCALE 1ns)", "(TIMESCALE 100ps)")
    (path,) = readback.parse_sdf(sdf_text("(IOPATH A Y (1.25) (1.5::2.5))", header=header)).iopaths.values()
    rise, fall = path.values["01"], path.values["10"]
    assert (rise.minimum, rise.maximum) == pytest.approx((0.125, 0.125))
    assert (fall.minimum, fall.maximum) == pytest.approx((0.15, 0.25))
    assert (rise.minimum_place, fall.maximum_place) == pytest.approx((0.001, 0.01))


def test_empty_value_gives_no_transition():
    (path,) = readback.parse_sdf(sdf_text("(IOPATH A Y () (0.2::0.2))")).iopaths.values()
    assert path.values["01"] is None and path.values["10"].maximum == 0.2


GOOD = "(IOPATH A Y (0.1::0.1) (0.2::0.2))"


@pytest.mark.parametrize("old, new, message", [
    (GOOD, GOOD + ")", "closes nothing"),
    (GOOD, "(IOPATH A Y (0.1::0.1) (0.2::0.2)", "never closed"),
    (GOOD, "(PORT A (0.1::0.1))", r"\(PORT ...\) is not read"),
    (GOOD, "(CONDELSE (IOPATH A Y (0.1::0.1)))", r"\(CONDELSE ...\) is not read"),
    (GOOD, "(IOPATH (rising A) Y (0.1::0.1))", "neither a name nor a posedge"),
    (GOOD, "(IOPATH (posedge A B) Y (0.1::0.1))", "neither a name nor a posedge"),
    (GOOD, "(IOPATH A (posedge Y) (0.1::0.1))", "without an input and an output port"),
    (GOOD, "(IOPATH A Y (0.1::0.1) (0.2::0.2)) /* open", "never closed"),
    (GOOD, "(IOPATH A Y (0.1::0.1) (0.2::0.2) (0.1::0.1) (0.2::0.2))", "4 delay values"),
    (GOOD, "(IOPATH A Y (0.1:0.2) (0.2::0.2))", "not a number or a triple"),
    (GOOD, "(IOPATH A Y (0.1x::0.1) (0.2::0.2))", "is not a number"),
    (GOOD, "(IOPATH A Y (0.1:0.1:0.1) (0.2::0.2))", "typ value"),
    (GOOD, "(IOPATH A Y 0.1 (0.2::0.2))", "not all in parentheses"),
    (GOOD, "(COND (IOPATH A Y (0.1::0.1)))", "COND without a condition"),
    (GOOD, "(INTERCONNECT a compare/A (0.001::0.001))", "no parasitics"),
    ("(ABSOLUTE", "(INCREMENT", "only ABSOLUTE"),
    ("(DELAY\n", "(TIMINGCHECK\n", r"\(TIMINGCHECK ...\) in CELL"),
    (" (TIMESCALE 1ns)\n", "", "no TIMESCALE"),
    (" (DIVIDER /)\n", "", "no DIVIDER"),
    ("(TIMESCALE 1ns)", "(TIMESCALE 2ns)", "not 1, 10 or 100"),
    ("(DELAYFILE", "(DELAYFIL", "not one DELAYFILE"),
    ('"sg13g2_xnor2_1"', "sg13g2_xnor2_1", "not a quoted name"),
    ('(DESIGN "case")', '(DESIGN "case) extra', "cannot read"),
])
def test_garbled_sdf_fails(old, new, message):
    text = sdf_text(GOOD)
    assert old in text
    with pytest.raises(readback.SdfError, match=message):
        readback.parse_sdf(text.replace(old, new, 1))


def test_empty_sdf_fails():
    with pytest.raises(readback.SdfError, match="DELAYFILE"):
        readback.parse_sdf("")


def test_missing_sdf_file_fails(tmp_path):
    with pytest.raises(readback.SdfError, match="nothing.sdf"):
        readback.load_sdf(tmp_path / "nothing.sdf")


# ----------------------------------------------------------------------
# Limits and worst figures
# ----------------------------------------------------------------------

def test_tolerance_is_half_the_last_digit_and_the_floor():
    """R8: a number printed to 1e-6 ns is good to 0.5 fs, plus 0.05 ps."""
    assert sdf.limit(1e-6) == pytest.approx(0.5e-6 + 0.05e-3)
    assert sdf.limit(1e-3) == pytest.approx(0.5e-3 + 0.05e-3)


@pytest.mark.parametrize("offers", [
    [(1e-3, "a"), (-2e-3, "b")],
    [(-2e-3, "b"), (1e-3, "a")],
])
def test_worst_is_the_greatest_magnitude_in_either_order(offers):
    worst = sdf.Worst()
    for difference, where in offers:
        worst.offer(difference, where)
    assert (worst.difference, worst.where) == (-2e-3, "b")
    assert worst.ps() == pytest.approx(-2.0)


def test_worst_keeps_the_first_of_equal_magnitudes():
    worst = sdf.Worst()
    worst.offer(1e-3, "a")
    worst.offer(-1e-3, "b")
    assert worst.where == "a"


def test_conditions_compare_by_truth_table():
    assert sdf.same_condition("!A1&A2", "(A2*!A1)")
    assert not sdf.same_condition("!A1&A2", "A1&!A2")
    assert not sdf.same_condition("", "B")
    assert sdf.same_condition("", "")


# ----------------------------------------------------------------------
# One inverter on a grid point, through OpenSTA
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    return sdf.sdf_corner(SAMPLE, INVERTER, folder, GRID), folder


def rematch(folder, sdf_source=None, written_source=None):
    """Match again from the logs of a run, with the SDF or the write log replaced."""
    result = sdf.Result(liberty=str(SAMPLE), netlist=str(INVERTER), sdf="case.sdf")
    parsed = readback.parse_sdf(sdf_source or (folder / "sdf_inverter.sdf").read_text())
    written = readback.dcalc_edges(written_source or (folder / "sdf.log").read_text(), "sdf.log")
    read = readback.dcalc_edges((folder / "read_sdf.log").read_text(), "read_sdf.log")
    return sdf.match(parsed, written, read, sdf.liberty_tables(SAMPLE), result)


def test_inverter_matches(inverter):
    result, folder = inverter
    assert result.problems == []
    assert (result.iopaths, result.conditional, result.edges, result.arcs) == (1, 0, 1, 2)
    assert result.interconnects == 2
    for worst in (result.sdf_to_dcalc, result.dcalc_to_table, result.annotated):
        assert abs(worst.ps()) <= result.tolerance_ps
    assert set(result.seconds) == {"sdf.tcl", "read_sdf.tcl"}
    assert (folder / "sdf_inverter.sdf").is_file()


def test_grid_point_value_is_the_table_entry(inverter):
    """Hand calculation: at 0.174 ns and 0.039 pF the SDF holds the table entries, rounded to 1e-6 ns."""
    _, folder = inverter
    tables = written_tables(SAMPLE)["sg13g2_inv_1"][("A", "Y", "combinational", "")]
    source = SAMPLE.read_text()
    (path,) = readback.load_sdf(folder / "sdf_inverter.sdf").iopaths.values()
    for name, transition in (("cell_rise", "01"), ("cell_fall", "10")):
        slews, loads, values = tables[name]
        entry = values[slews.index(SLEW)][loads.index(LOAD)]
        assert f"{entry:.6g}" in source
        value = path.values[transition]
        assert abs(value.maximum - entry) <= 0.5e-6
        assert abs(value.minimum - entry) <= 0.5e-6


def test_sdf_repeats_run_to_run(inverter, tmp_path):
    _, folder = inverter
    sdf.sdf_corner(SAMPLE, INVERTER, tmp_path, GRID)
    assert (tmp_path / "sdf_inverter.sdf").read_text() == (folder / "sdf_inverter.sdf").read_text()


def edit_value(source, old, new):
    assert source.count(old) >= 1
    return source.replace(old, new, 1)


def test_sdf_value_just_past_the_tolerance_fails(inverter):
    """0.214774 ns is the rise delay; eight decimals give a tolerance of 0.050005 ps."""
    _, folder = inverter
    source = edit_value((folder / "sdf_inverter.sdf").read_text(), "(0.214774::0.214774)",
                        "(0.214774::0.21482401)")
    result = rematch(folder, sdf_source=source)
    assert [p.kind for p in result.problems] == ["sdf"]
    assert "01 max" in result.problems[0].text


def test_sdf_value_just_inside_the_tolerance_passes(inverter):
    _, folder = inverter
    source = edit_value((folder / "sdf_inverter.sdf").read_text(), "(0.214774::0.214774)",
                        "(0.214774::0.21482400)")
    result = rematch(folder, sdf_source=source)
    assert result.problems == []
    assert result.sdf_to_dcalc.ps() == pytest.approx(0.05)


def test_dcalc_just_past_the_table_fails(inverter):
    """report_dcalc's rise delay moved off the table entry by just more than the tolerance."""
    _, folder = inverter
    written = edit_value((folder / "sdf.log").read_text(), "Delay = 0.214774", "Delay = 0.21482401")
    result = rematch(folder, written_source=written)
    assert [p.kind for p in result.problems] == ["lookup"]


def test_dcalc_just_inside_the_table_passes(inverter):
    _, folder = inverter
    written = edit_value((folder / "sdf.log").read_text(), "Delay = 0.214774", "Delay = 0.21482400")
    assert rematch(folder, written_source=written).problems == []


def test_missing_iopath_fails(inverter):
    _, folder = inverter
    source = (folder / "sdf_inverter.sdf").read_text()
    line = next(line for line in source.splitlines() if "IOPATH" in line)
    result = rematch(folder, sdf_source=source.replace(line, ""))
    assert [p.kind for p in result.problems] == ["sdf"]
    assert "no IOPATH" in result.problems[0].text


def test_extra_iopath_fails(inverter):
    _, folder = inverter
    source = (folder / "sdf_inverter.sdf").read_text()
    line = next(line for line in source.splitlines() if "IOPATH" in line)
    extra = line + "\n    (COND (A == 1'b1) (IOPATH A Y (0.1::0.1) (0.1::0.1)))"
    result = rematch(folder, sdf_source=source.replace(line, extra))
    assert [p.kind for p in result.problems] == ["sdf"]
    assert "has no arc" in result.problems[0].text


def test_missing_value_fails(inverter):
    _, folder = inverter
    source = edit_value((folder / "sdf_inverter.sdf").read_text(), "(0.214774::0.214774)", "()")
    result = rematch(folder, sdf_source=source)
    assert {p.kind for p in result.problems} == {"sdf"}
    assert all("gives no value" in p.text for p in result.problems)


@pytest.mark.parametrize("old, new, message", [
    ("Delay = 0.214774", "Delay = 0.2147x4", "is not a number"),
    ("Delay = 0.214774", "Dilay = 0.214774", "cannot read"),
    ("Delay = 0.214774\n", "", "no Delay"),
    ("Edges: 1", "Edges: 2", "the Edges line counts 2"),
    ("Edges: 1\n", "", "stops before its Edges line"),
    ("Arc type: combinational", "Arc type: tristate enable", "arc type"),
])
def test_garbled_dcalc_listing_fails(inverter, old, new, message):
    _, folder = inverter
    written = edit_value((folder / "sdf.log").read_text(), old, new)
    with pytest.raises(sdf.SdfError, match=message):
        rematch(folder, written_source=written)


def test_annotation_count_must_add_up():
    lines = ["cell arcs   3   2   0", "   3   2   0"]
    with pytest.raises(readback.SdfError, match="is not 2 \\+ 0"):
        readback.annotation_summary(lines, "case")


def test_annotation_summary_lists_unannotated_arcs():
    lines = ["cell arcs   3   2   1", "   3   2   1", "", "Unannotated Arcs", " delay   u1/A -> u1/Y "]
    rows, missing = readback.annotation_summary(lines, "case")
    assert rows["cell arcs"] == (3, 2, 1)
    assert missing == ["delay u1/A -> u1/Y"]


# ----------------------------------------------------------------------
# Failures of the run
# ----------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(sdf.SdfError, match="no such file"):
        sdf.sdf_corner(tmp_path / "none.lib", INVERTER, tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sta, "STA", "nosta")
    with pytest.raises(sdf.SdfError, match="nosta: not found"):
        sdf.sdf_corner(SAMPLE, INVERTER, tmp_path, GRID)


def test_read_sdf_warning_fails(inverter, tmp_path):
    """An SDF naming an instance that the netlist lacks draws a read_sdf warning."""
    _, folder = inverter
    wrong = tmp_path / "wrong.sdf"
    wrong.write_text((folder / "sdf_inverter.sdf").read_text().replace("(INSTANCE gate)", "(INSTANCE nothing)"))
    variables = {"liberty": SAMPLE, "netlist": INVERTER, "top": "sdf_inverter", "sdc": GRID, "sdf": wrong,
                 "digits": sdf.DIGITS}
    with pytest.raises(sdf.SdfError, match="Warning"):
        sdf.run_script(sdf.READ, variables, tmp_path, "read_sdf.log")


def test_when_arcs_without_sdf_cond_fail(tmp_path):
    """R7: without sdf_cond, OpenSTA writes the when arcs of one pin as repeated plain IOPATHs."""
    library = tmp_path / "no_sdf_cond.lib"
    library.write_text(re.sub(r"^\s*sdf_cond : .*\n", "", SAMPLE.read_text(), flags=re.M))
    with pytest.raises(sdf.SdfError, match="given twice"):
        sdf.sdf_corner(library, MIXED, tmp_path, SLEWS)


def test_command_line(tmp_path, capsys):
    assert main(["sdf", str(SAMPLE), str(INVERTER), "--out", str(tmp_path), "--sdc", str(GRID)]) == 0
    assert "1 IOPATHs" in capsys.readouterr().out
    assert (tmp_path / "sdf_inverter.sdf").is_file() and (tmp_path / "sdf_inverter.opensta.sdf").is_file()


def test_command_line_without_tool(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sta, "STA", "nosta")
    assert main(["sdf", str(SAMPLE), str(INVERTER), "--out", str(tmp_path)]) == 1
    assert "nosta: not found" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Conditional and three-state IOPATHs, OpenSTA's own SDF
# ----------------------------------------------------------------------
# sdf_mixed.v with unequal rise and fall input slews. The matcher fails
# OpenSTA's own file of this netlist on three causes of OpenSTA 3.1's
# write_sdf and read_sdf, each a listed miss below with its figure at
# typ_1p20V_25C.

@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixed")
    run = sdf.write_run(SAMPLE, MIXED, folder, SLEWS)
    return sdf.check(run, run.opensta, "read_sdf.opensta.log"), folder


def problems(result, kind, pattern):
    return [p.text for p in result.problems if p.kind == kind and re.search(pattern, p.text)]


def test_mixed_netlist_is_read(mixed):
    result, folder = mixed
    assert (result.iopaths, result.conditional, result.edges, result.arcs) == (8, 4, 9, 22)
    keys = readback.load_sdf(folder / "sdf_mixed.opensta.sdf").iopaths
    assert {key[4] for key in keys if key[1:4] == ("", "A", "Y")} == {"", "(B==1'b0)", "(B==1'b1)"}
    assert abs(result.dcalc_to_table.ps()) <= result.tolerance_ps


def test_cond_iopaths_match_their_own_when_arcs(mixed):
    result, _ = mixed
    assert problems(result, "sdf", "COND") == []


def test_three_state_enable_values_match(mixed):
    result, _ = mixed
    assert problems(result, "sdf", r"TE_B Z z[01] ") == []


def test_plain_iopath_after_cond_is_an_order_problem(mixed):
    result, _ = mixed
    assert len(problems(result, "order", r"^compare IOPATH A Y .* follows compare COND \(B == 1'b0\)")) == 1
    assert len(problems(result, "order", r"^compare IOPATH B Y .* follows compare COND \(A == 1'b0\)")) == 1


@pytest.mark.xfail(strict=True, reason="OpenSTA writes one value per output edge for xnor2_1's non_unate default "
                   "IOPATH A Y, from the later arc of the set: 10 is 0.109063 ns (A rising, 0.05 ns) where A v -> Y v "
                   "is 0.182743 ns (0.3 ns), -73.7 ps; 01 +68.0 ps; B to Y -65.6 and +68.5 ps")
def test_default_iopath_holds_both_input_edges(mixed):
    result, _ = mixed
    assert problems(result, "sdf", r"compare IOPATH [AB] Y ") == []


@pytest.mark.xfail(strict=True, reason="read_sdf applies the plain IOPATH A Y, written after COND (B == 1'b0), "
                   "to that when arc too: A ^ -> Y v annotated 0.109063 ns against its own 0.081452 ns, +27.6 ps; "
                   "B ^ -> Y v +32.7 ps")
def test_when_arcs_keep_their_values_after_read_sdf(mixed):
    result, _ = mixed
    assert problems(result, "annotation", r" when ") == []


@pytest.mark.xfail(strict=True, reason="OpenSTA writes IOPATH TE_B Z with the two enable values only, so by the "
                   "fill rule 0z and 1z take them: 0.097797 ns against the disable arc's 0.054255 ns (+43.5 ps), "
                   "0.127089 ns against 0.024699 ns (+102.4 ps)")
def test_disable_arcs_are_carried_by_the_sdf(mixed):
    result, _ = mixed
    assert problems(result, "sdf", r"TE_B Z [01]z ") == []


@pytest.mark.xfail(strict=True, reason="read_sdf takes z1, z0, 0z and 1z only from a six-value list, so the "
                   "two-value IOPATH TE_B Z leaves both enable and both disable arcs unannotated, with no warning")
def test_three_state_arcs_are_annotated(mixed):
    result, _ = mixed
    assert problems(result, "annotation", r"TE_B") == []


# ----------------------------------------------------------------------
# Conditional and three-state IOPATHs, the datasheet's SDF
# ----------------------------------------------------------------------
# The same netlist at both orders of the input slews, so that the slower
# arc of each output edge lies on one input edge in the first order and
# on the other in the second.

ORDERS = {"rise fast": SLEWS, "fall fast": SWAPPED}


@pytest.fixture(scope="module")
def rewritten(tmp_path_factory):
    found = {}
    for name, sdc in ORDERS.items():
        run = sdf.write_run(SAMPLE, MIXED, tmp_path_factory.mktemp("rewritten"), sdc)
        found[name] = sdf.datasheet_sdf(run), run
    return found


def dcalc(run, source, output, edge, role="combinational", cond=""):
    """report_dcalc delay of one arc of the run, max analysis, as printed."""
    arcs = run.written.edges[("compare" if output == "Y" else "driver", source, output, role, cond)].arcs
    return arcs[("max", *edge.split())].delay


def rematch_run(run, source):
    result = sdf.Result(liberty=str(SAMPLE), netlist=str(MIXED), sdf="case.sdf")
    read = readback.dcalc_edges((run.folder / "read_sdf.log").read_text(), "read_sdf.log")
    return sdf.match(readback.parse_sdf(source), run.written, read, run.library, result)


@pytest.mark.parametrize("order", ORDERS)
def test_rewritten_sdf_matches(rewritten, order):
    result, run = rewritten[order]
    assert result.problems == []
    assert (result.iopaths, result.conditional, result.edges, result.arcs) == (10, 4, 9, 22)
    assert result.rewrite.counts() == {"non_unate": 2, "three_state": 1, "no_disable": 0}
    assert result.rewrite.moved == ["compare"]
    for worst in (result.sdf_to_dcalc, result.dcalc_to_table, result.annotated):
        assert abs(worst.ps()) <= result.tolerance_ps
    assert result.opensta_sdf == str(run.opensta) and result.sdf == str(run.sdf)


@pytest.mark.parametrize("order", ORDERS)
def test_rewritten_default_iopath_per_input_edge(rewritten, order):
    """Fault 1: each input edge carries its own arcs' delays, the slower on either edge."""
    _, run = rewritten[order]
    paths = readback.load_sdf(run.sdf).iopaths
    for source in ("A", "B"):
        values = {}
        for word, edge in (("posedge", "^"), ("negedge", "v")):
            path = paths[("compare", word, source, "Y", "")]
            for transition, output_edge in (("01", "^"), ("10", "v")):
                own = dcalc(run, source, "Y", f"{edge} {output_edge}")
                assert (path.values[transition].minimum, path.values[transition].maximum) == (own, own)
                values[(word, transition)] = own
        slower = "negedge" if order == "rise fast" else "posedge"
        faster = "posedge" if slower == "negedge" else "negedge"
        for transition in ("01", "10"):
            assert values[(slower, transition)] - values[(faster, transition)] > 0.05
        assert ("compare", "", source, "Y", "") not in paths


@pytest.mark.parametrize("order", ORDERS)
def test_rewritten_when_arcs_keep_their_values(rewritten, order):
    """Fault 2: read_sdf annotates each when arc with its own delay, not the default's."""
    _, run = rewritten[order]
    read = readback.dcalc_edges((run.folder / "read_sdf.log").read_text(), "read_sdf.log")
    whens = [edge for edge in read.edges.values() if edge.cond]
    assert len(whens) == 4
    for edge in whens:
        for key, arc in edge.arcs.items():
            assert arc.annotated == run.written.edges[edge.key()].arcs[key].delay
    lines = run.sdf.read_text().splitlines()
    plain = max(i for i, line in enumerate(lines) if "(IOPATH (" in line)
    assert plain < min(i for i, line in enumerate(lines) if "(COND" in line)


@pytest.mark.parametrize("order", ORDERS)
def test_rewritten_three_state_iopath_has_six_values(rewritten, order):
    """Fault 3: 0z and 1z from the disable arc, z1 and z0 from the enable arc, all annotated."""
    _, run = rewritten[order]
    (path,) = [p for p in readback.load_sdf(run.sdf).iopaths.values() if p.source == "TE_B"]
    assert path.values["01"] is None and path.values["10"] is None
    roles = {"0z": ("tristate disable", "^ 0Z"), "1z": ("tristate disable", "^ 1Z"),
             "z1": ("tristate enable", "v Z1"), "z0": ("tristate enable", "v Z0")}
    for transition, (role, edge) in roles.items():
        assert path.values[transition].maximum == dcalc(run, "TE_B", "Z", edge, role)
    assert path.values["0z"].maximum != path.values["z1"].maximum
    read = readback.dcalc_edges((run.folder / "read_sdf.log").read_text(), "read_sdf.log")
    for role in ("tristate enable", "tristate disable"):
        for key, arc in read.edges[("driver", "TE_B", "Z", role, "")].arcs.items():
            assert arc.annotated == run.written.edges[("driver", "TE_B", "Z", role, "")].arcs[key].delay


def test_other_iopaths_are_kept_byte_for_byte(rewritten):
    result, run = rewritten["rise fast"]
    opensta, datasheet = run.opensta.read_text().splitlines(), run.sdf.read_text().splitlines()
    replaced = [line for line in opensta if re.match(r"    \(IOPATH (A Y|B Y|TE_B Z) ", line)]
    added = [line for line in datasheet if "(IOPATH (" in line or "IOPATH TE_B Z ()" in line or "//" in line]
    assert len(replaced) == 3 and len(added) == 4 + 1 + 5
    assert Counter(opensta) - Counter(replaced) == Counter(datasheet) - Counter(added)
    assert " // 2 non_unate IOPATHs are written per input edge, as write_sdf gives one value per output edge." \
        in datasheet
    listed = (run.folder / "rewrite.log").read_text().splitlines()
    assert [line.split(None, 1)[0] for line in listed] == ["non_unate", "non_unate", "three_state", "moved"]


def test_sdf_without_faults_is_kept_as_written(inverter):
    result, folder = inverter
    assert (folder / "sdf_inverter.sdf").read_text() == (folder / "sdf_inverter.opensta.sdf").read_text()
    assert result.rewrite.counts() == {"non_unate": 0, "three_state": 0, "no_disable": 0}
    assert result.rewrite.moved == []


@pytest.mark.parametrize("edge, message", [
    (("driver", "TE_B", "Z", "tristate disable", ""), "driver IOPATH TE_B Z .*no arc to 0z, 1z, though "
                                                       "sg13g2_stdcell_typ_1p20V_25C.lib has the disable arc"),
    (("compare", "A", "Y", "combinational", ""), "compare IOPATH A Y .*has no report_dcalc edge"),
])
def test_rewrite_without_a_report_dcalc_edge_fails(rewritten, edge, message):
    _, run = rewritten["rise fast"]
    written = copy.deepcopy(run.written)
    del written.edges[edge]
    with pytest.raises(sdf.SdfError, match=message):
        sdf.rewrite(run.opensta.read_text(), written, run.library)


def test_rewrite_without_one_input_edge_arc_fails(rewritten):
    _, run = rewritten["rise fast"]
    written = copy.deepcopy(run.written)
    arcs = written.edges[("compare", "A", "Y", "combinational", "")].arcs
    for analysis in ("max", "min"):
        del arcs[(analysis, "^", "^")]
    with pytest.raises(sdf.SdfError, match="compare IOPATH A Y .*no arc from A \\^ to 01"):
        sdf.rewrite(run.opensta.read_text(), written, run.library)


@pytest.mark.parametrize("offset, passes", [("0.00005001", False), ("0.00005000", True)])
def test_six_value_disable_value_at_the_tolerance(rewritten, offset, passes):
    """The 0z value moved by just past, or just inside, 0.050005 ps of eight decimals."""
    _, run = rewritten["rise fast"]
    own = dcalc(run, "TE_B", "Z", "^ 0Z", "tristate disable")
    source = run.sdf.read_text()
    line = next(line for line in source.splitlines() if "IOPATH TE_B Z" in line)
    printed = f"({own:.6f}::{own:.6f})"
    assert line.count(printed) == 1
    moved = line.replace(printed, f"({own:.6f}::{own + float(offset):.8f})")
    result = rematch_run(run, source.replace(line, moved))
    if passes:
        assert result.problems == []
    else:
        assert [p.kind for p in result.problems] == ["sdf"]
        assert "TE_B Z 0z max for TE_B ^ -> Z 0Z" in result.problems[0].text


def test_edge_iopath_stands_only_for_its_input_edge(rewritten):
    _, run = rewritten["rise fast"]
    source = run.sdf.read_text()
    swapped = source.replace("(posedge A)", "(swap A)").replace("(negedge A)", "(posedge A)") \
        .replace("(swap A)", "(negedge A)")
    result = rematch_run(run, swapped)
    assert len(problems(result, "sdf", r"^compare IOPATH \((pos|neg)edge A\) Y ")) == 8
    line = next(line for line in source.splitlines() if "(negedge A)" in line)
    result = rematch_run(run, source.replace(line + "\n", ""))
    assert [p.text for p in result.problems] == \
        ["compare A -> Y combinational: no IOPATH for A v -> Y v, A v -> Y ^"]


def test_rewrite_of_a_shared_line_fails(rewritten):
    _, run = rewritten["rise fast"]
    source = run.opensta.read_text()
    joined = re.sub(r"\)\n\s*\(IOPATH TE_B Z", ") (IOPATH TE_B Z", source)
    assert joined != source
    with pytest.raises(sdf.SdfError, match="does not stand on lines of its own"):
        sdf.rewrite(joined, run.written, run.library)


def test_disable_value_left_empty_where_the_liberty_has_the_arc_fails(rewritten):
    _, run = rewritten["rise fast"]
    own = dcalc(run, "TE_B", "Z", "^ 0Z", "tristate disable")
    source = run.sdf.read_text()
    printed = f"({own:.6f}::{own:.6f})"
    assert source.count(printed) == 1
    result = rematch_run(run, source.replace(printed, "()"))
    assert [(p.kind, p.text.split(" for ")[0]) for p in result.problems] == \
        [("sdf", "driver IOPATH TE_B Z 0z max"), ("sdf", "driver IOPATH TE_B Z 0z min")]
    assert all(p.text.endswith("the SDF gives no value") for p in result.problems)


# ----------------------------------------------------------------------
# A corner without ebufn_2's disable arc
# ----------------------------------------------------------------------
# The sample with its disable group taken out, as a failed disable job
# leaves the written file. The three-state IOPATH then has its enable
# arcs alone, and 0z and 1z are written as ().

@pytest.fixture(scope="module")
def enable_only(tmp_path_factory):
    folder = tmp_path_factory.mktemp("enable_only")
    liberty = folder / SAMPLE.name
    liberty.write_text(without_timing(SAMPLE.read_text(), "sg13g2_ebufn_2", "three_state_disable"))
    run = sdf.write_run(liberty, MIXED, folder / "sdf", SLEWS)
    return sdf.datasheet_sdf(run), run


def test_enable_only_iopath_leaves_0z_and_1z_empty(enable_only):
    result, run = enable_only
    assert result.problems == []
    assert result.rewrite.counts() == {"non_unate": 2, "three_state": 1, "no_disable": 1}
    assert not [key for key in run.written.edges if key[3] == "tristate disable"]
    (path,) = [p for p in readback.load_sdf(run.sdf).iopaths.values() if p.source == "TE_B"]
    assert path.count == 6
    assert [t for t in readback.TRANSITIONS if path.values[t] is None] == ["01", "10", "0z", "1z"]
    for transition, edge in (("z1", "v Z1"), ("z0", "v Z0")):
        own = dcalc(run, "TE_B", "Z", edge, "tristate enable")
        assert (path.values[transition].minimum, path.values[transition].maximum) == (own, own)
    text = run.sdf.read_text()
    assert " // 1 three-state IOPATH gives 0z and 1z no value, as the Liberty file has no disable arc for it." \
        in text
    assert "0z and 1z () as the Liberty file has no disable arc" in (run.folder / "rewrite.log").read_text()


def test_enable_only_iopath_is_annotated_on_its_enable_arcs(enable_only):
    """read_sdf annotates the enable arcs and has no disable arc to annotate or to leave out."""
    _, run = enable_only
    read = readback.dcalc_edges((run.folder / "read_sdf.log").read_text(), "read_sdf.log")
    key = ("driver", "TE_B", "Z", "tristate enable", "")
    assert len(read.edges[key].arcs) == 4
    for arc_key, arc in read.edges[key].arcs.items():
        assert arc.annotated == run.written.edges[key].arcs[arc_key].delay
    rows, missing = readback.annotation_summary(read.head, "read_sdf.log")
    assert rows["cell arcs"][2] == 0 and missing == []


def test_value_for_a_transition_without_arc_fails(enable_only):
    """A six-value list claims each value as an arc's: a 0z value where the Liberty file has no disable arc."""
    _, run = enable_only
    source = run.sdf.read_text()
    line = next(line for line in source.splitlines() if "IOPATH TE_B Z" in line)
    words = line.split("IOPATH TE_B Z ")[1]
    assert words.startswith("() () () (")
    moved = line.replace("IOPATH TE_B Z () () () (", "IOPATH TE_B Z () () (0.100000::0.100000) (")
    result = rematch_run(run, source.replace(line, moved))
    assert [p.text for p in result.problems] == \
        [f"driver IOPATH TE_B Z (line {source[:source.index(line)].count(chr(10)) + 1}) gives 0z a value, "
         "and no arc of its pins ends in it"]


def test_enable_only_rewrite_without_an_enable_arc_fails(enable_only):
    _, run = enable_only
    written = copy.deepcopy(run.written)
    arcs = written.edges[("driver", "TE_B", "Z", "tristate enable", "")].arcs
    for analysis in ("max", "min"):
        del arcs[(analysis, "v", "Z1")]
    with pytest.raises(sdf.SdfError, match="driver IOPATH TE_B Z .*no arc to 0z, z1, 1z,"):
        sdf.rewrite(run.opensta.read_text(), written, run.library)
