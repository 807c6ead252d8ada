# ----------------------------------------------------------------------
# test_plots.py
# Table plots: drawn data, file names, refusals
# ----------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from plinth.config import ROOT

# matplotlib reads its folder on import
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))

from plinth.cli import main
from plinth.datasheet.plots import PlotError, condition_name, figures, plot_corner, read_library

LIBRARY = Path(__file__).parent / "cases" / "plots.lib"
TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# arc number of the fixture, its slews and load axes
ARCS = {
    "case_xnor2/A-Y-combinational-when-B.png":     1,
    "case_xnor2/A-Y-combinational.png":            2,
    "case_xnor2/A-Y-combinational-when-not-B.png": 3,
    "case_xnor2/B-Y-combinational.png":            4,
    "case_ebufn/A-Z-combinational.png":            5,
    "case_ebufn/TE_B-Z-three_state_disable.png":   6,
    "case_ebufn/TE_B-Z-three_state_enable.png":    7,
}
SLEWS     = {"case_xnor2": (0.02, 0.15, 0.9), "case_ebufn": (0.03, 0.2, 1.1)}
LOADS     = (0.001, 0.004, 0.016, 0.064)
Z_RISE    = (0.0051, 0.0081, 0.0201, 0.0681)
Z_FALL    = (0.0056, 0.0086, 0.0206, 0.0686)


def loads(cell, table):
    if cell == "case_xnor2":
        return LOADS
    return Z_RISE if table in ("cell_rise", "rise_transition") else Z_FALL


def entries(arc, table):
    """Rows of the fixture's entries 0.ATRC."""
    number = TABLES.index(table) + 1
    return [[float(f"0.{arc}{number}{row}{column}") for column in range(1, 5)] for row in range(1, 4)]


def variant(tmp_path, old, new):
    source = LIBRARY.read_text()
    assert old in source
    path = tmp_path / "variant.lib"
    path.write_text(source.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def drawn():
    return {str(name): figure for name, figure in figures(read_library(LIBRARY))}


# ----------------------------------------------------------------------
# Drawn data
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(ARCS))
def test_drawn_lines_are_the_table_entries(drawn, name):
    cell, arc = name.split("/")[0], ARCS[name]
    figure = drawn[name]
    delay, transition = figure.axes[:2]
    for axis, tables in ((delay, TABLES[:2]), (transition, TABLES[2:])):
        lines = {line.get_gid(): line for line in axis.get_lines()}
        assert sorted(lines) == sorted(f"{table}:{row}" for table in tables for row in range(3))
        for table in tables:
            for row, values in enumerate(entries(arc, table)):
                line = lines[f"{table}:{row}"]
                assert [float(x) for x in line.get_xdata()] == list(loads(cell, table))
                assert [float(y) for y in line.get_ydata()] == values


def test_slew_of_each_line_is_named_in_its_legend_label(drawn):
    delay = drawn["case_ebufn/A-Z-combinational.png"].axes[0]
    labels = {line.get_gid(): line.get_label() for line in delay.get_lines()}
    assert [labels[f"cell_rise:{row}"] for row in range(3)] == ["0.03 ns", "0.2 ns", "1.1 ns"]


def test_titles_and_axes_name_arc_when_corner_and_units(drawn):
    figure = drawn["case_xnor2/A-Y-combinational-when-not-B.png"]
    assert figure.get_suptitle() == "case_xnor2: A to Y, combinational, when !B, corner case_1p20V_25C"
    assert figure.axes[0].get_ylabel() == "delay (ns)"
    assert figure.axes[1].get_ylabel() == "transition (ns)"
    assert figure.axes[0].get_xlabel() == "total output net capacitance (pF)"


def test_three_state_load_axis_says_it_holds_the_pins_own_capacitance(drawn):
    figure = drawn["case_ebufn/TE_B-Z-three_state_disable.png"]
    assert figure.get_suptitle() == "case_ebufn: TE_B to Z, three_state_disable, corner case_1p20V_25C"
    for axis in figure.axes[:2]:
        assert axis.get_xlabel() == "total net capacitance, Z's own included (pF)"


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def test_one_file_per_arc(tmp_path):
    written = plot_corner(LIBRARY, tmp_path)
    assert [str(path.relative_to(tmp_path)) for path in written] == list(ARCS)
    assert sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*.png")) == sorted(ARCS)
    assert all(path.read_bytes()[:4] == b"\x89PNG" for path in written)


def test_stale_plots_of_a_cell_are_removed(tmp_path):
    stale = tmp_path / "case_xnor2" / "C-Y-combinational.png"
    other = tmp_path / "elsewhere" / "keep.png"
    for path in (stale, other):
        path.parent.mkdir()
        path.write_bytes(b"")
    plot_corner(LIBRARY, tmp_path)
    assert not stale.exists()
    assert other.exists()


@pytest.mark.parametrize("first, second", [("B", "!B"), ("!B", "B'"), ("A&B", "A|B"), ("A B", "AB"),
                                           ("!(A&B)", "!A&B")])
def test_different_conditions_give_different_names(first, second):
    assert condition_name(first) != condition_name(second)


@pytest.mark.parametrize("when, name", [("!B", "not-B"), ("B", "B"), ("!(A&B)", "not-open-A-and-B-close"),
                                        ("A !B", "A-and-not-B"), ("A' + B", "A-not-or-B"),
                                        ("A ^ TE_B", "A-xor-TE_B")])
def test_condition_names(when, name):
    assert condition_name(when) == name


def test_when_pair_b_and_not_b_gives_two_files(tmp_path):
    names = {path.name for path in plot_corner(LIBRARY, tmp_path) if path.parent.name == "case_xnor2"}
    assert {"A-Y-combinational-when-B.png", "A-Y-combinational-when-not-B.png"} <= names


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="No such file"):
        plot_corner(tmp_path / "absent.lib", tmp_path / "plots")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.read_text()[:4000])
    with pytest.raises(PlotError, match="not a readable Liberty file"):
        plot_corner(path, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_table_without_index_2_fails(tmp_path):
    path = variant(tmp_path, '          index_2 ("0.0056, 0.0086, 0.0206, 0.0686");\n', "")
    with pytest.raises(PlotError, match="case_ebufn A to Z, combinational: cell_fall has no index_2"):
        plot_corner(path, tmp_path / "plots")


@pytest.mark.parametrize("old, new, message", [
    ("fall_transition (delay_3x4)", "fall_power (delay_3x4)", "when B: no fall_transition table"),
    ('"0.1111, 0.1112, 0.1113, 0.1114", ', "", "cell_rise values are not 3 rows of 4"),
    ("0.1111,", "0.11x1,", "not a number list"),
    ("    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "    variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
     "template delay_3x4 has axes"),
    ('rise_transition (delay_3x4) {\n          index_1 ("0.02, 0.15, 0.9");',
     'rise_transition (delay_3x4) {\n          index_1 ("0.02, 0.15, 0.8");', "when B: the tables' index_1 differ"),
    ('  time_unit : "1ns";\n', "", "no time_unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,farad);", "capacitive_load_unit"),
])
def test_garbled_table_or_header_fails(tmp_path, old, new, message):
    with pytest.raises(PlotError, match=message):
        read_library(variant(tmp_path, old, new))


def test_other_units_are_shown_with_their_scale(tmp_path):
    path = variant(tmp_path, '  time_unit : "1ns";', '  time_unit : "10ps";')
    path.write_text(path.read_text().replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"))
    library = read_library(path)
    assert (library.time_unit, library.load_unit) == ("10 ps", "fF")


def test_two_arcs_on_one_file_name_fail(tmp_path):
    path = variant(tmp_path, 'when : "!B";', 'when : "B";')
    with pytest.raises(PlotError, match="both become A-Y-combinational-when-B.png"):
        plot_corner(path, tmp_path / "plots")


def test_condition_with_an_unknown_operator_fails():
    with pytest.raises(PlotError, match="no file-name word for '\\$'"):
        condition_name("A $ B")


def test_library_without_arcs_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library (sg13g2_stdcell_case) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n}\n')
    with pytest.raises(PlotError, match="no timing arc"):
        read_library(path)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_writes_plots_and_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["plots", str(LIBRARY), "--out", str(tmp_path / "plots")]) == 0
    assert f"7 plots in {tmp_path / 'plots'}" in capsys.readouterr().out
    assert main(["plots", str(tmp_path / "absent.lib")]) == 1
    assert "absent.lib" in capsys.readouterr().err
