# ----------------------------------------------------------------------
# test_average.py
# Index-range averager: hand calculations, ranges, inputs
# ----------------------------------------------------------------------

import csv

import pytest

from conftest import CASES
from plinth.average import rows
from plinth.cli import main
from plinth.liberty.model import arc_key
from plinth.products.average import AverageError, write_rows

TABLE = CASES / "average_7x5.lib"
EXACT = 1e-12              # ns; the means below are sums of printed entries

# nand2_1 A to Y cell_rise holds 0.020 + 0.010 i + 0.100 j + 0.001 i j at
# slew position i + 1 (7 slews) and load position j + 1 (5 loads). Over
# index_1 2:4 and index_2 1:3 the means of i and j are 2 and 1, so the
# mean is 0.020 + 0.020 + 0.100 + 0.002 = 0.142 ns. The same range with
# the axes swapped takes slew positions 1:3 and load positions 2:4,
# 0.020 + 0.010 + 0.200 + 0.002 = 0.232 ns.
BY_HAND    = 0.142
TRANSPOSED = 0.232


def row_of(found, related="A"):
    (row,) = [r for r in found if (r.cell, r.related_pin) == ("sg13g2_nand2_1", related)]
    return row


def test_mean_over_a_range_by_hand():
    row = row_of(rows([TABLE], "cell_rise", index_1="2:4", index_2="1:3"))
    assert abs(row.mean - BY_HAND) <= EXACT, f"mean over index_1 2:4 and index_2 1:3 is {row.mean}, not {BY_HAND}"
    assert abs(TRANSPOSED - BY_HAND) > EXACT
    assert (row.index_1_values, row.index_2_values) == ("0.0966 0.174 0.3294", "0.001 0.005 0.02")
    assert (row.entries, row.area, row.related_pin_capacitance) == (9, 7.2576, 0.00297)


# The area mean separates: the mean of i over 0.0966 to 0.3294 ns is
# (1.5 x 0.0774 + 2.5 x 0.1554) / 0.2328, and of j over 0.001 to 0.02 pF
# (0.5 x 0.004 + 1.5 x 0.015) / 0.019.

def test_area_mean_by_hand():
    i = (1.5 * 0.0774 + 2.5 * 0.1554) / 0.2328
    j = (0.5 * 0.004 + 1.5 * 0.015) / 0.019
    row = row_of(rows([TABLE], "cell_rise", index_1="2:4", index_2="1:3"))
    assert row.area_mean == pytest.approx(0.020 + 0.010 * i + 0.100 * j + 0.001 * i * j, abs=1e-12)


def test_single_entry():
    row = row_of(rows([TABLE], "cell_rise", index_1="7:7", index_2="5:5"))
    assert row.mean == pytest.approx(0.020 + 0.060 + 0.400 + 0.024, abs=EXACT)
    assert row.area_mean == pytest.approx(row.mean, abs=EXACT) and row.entries == 1


@pytest.mark.parametrize("index_1, index_2, message", [
    ("7:8", "1:3", "index_1 range 7:8 lies outside the 7 points"),
    ("1:3", "5:6", "index_2 range 5:6 lies outside the 5 points"),
    ("0:2", "1:3", "index_1 range 0:2 lies outside"),
    ("3:2", "1:3", "index_1 range 3:2 lies outside"),
    ("2-4", "1:3", "is not I:J")])
def test_range_past_the_table_fails(index_1, index_2, message):
    with pytest.raises(AverageError, match=message):
        rows([TABLE], "cell_rise", index_1=index_1, index_2=index_2)


def test_two_arcs_keep_their_own_rows_in_both_orders(tmp_path):
    found = rows([TABLE], "cell_rise", index_1="2:4", index_2="1:3")
    assert (row_of(found, "A").mean, row_of(found, "B").mean) == pytest.approx((BY_HAND, BY_HAND + 0.5))
    swapped = tmp_path / "swapped.lib"
    text = TABLE.read_text()
    first = text.index("      timing () {\n        related_pin : \"A\"")
    second = text.index("      timing () {\n        related_pin : \"B\"")
    end = text.index("    }\n  }\n  cell (sg13g2_dfrbp_1)")
    swapped.write_text(text[:first] + text[second:end] + text[first:second] + text[end:])
    again = rows([swapped], "cell_rise", index_1="2:4", index_2="1:3")
    assert [r.related_pin for r in again if r.cell == "sg13g2_nand2_1"] == ["A", "B"]
    assert (row_of(again, "A").mean, row_of(again, "B").mean) == pytest.approx((BY_HAND, BY_HAND + 0.5))


def test_one_dimensional_table_takes_index_1_only():
    (row,) = rows([TABLE], "rise_constraint", index_1="2:3")
    assert (row.cell, row.timing_type, row.mean, row.index_2) == ("sg13g2_dfrbp_1", "min_pulse_width",
                                                                 pytest.approx((0.549 + 2.105) / 2), "")
    with pytest.raises(AverageError, match="takes no second range"):
        rows([TABLE], "rise_constraint", index_1="2:3", index_2="1:2")


def test_two_dimensional_table_needs_a_second_range():
    with pytest.raises(AverageError, match="needs --index-2 or --load"):
        rows([TABLE], "cell_rise", index_1="2:4")


# ----------------------------------------------------------------------
# Ranges by value (design review, G3)
# ----------------------------------------------------------------------
# One bilinear surface, 0.02 + 0.3 s + 4 l + 10 s l, on two grids. The
# area mean over 0.15 to 0.6 ns and 0.015 to 0.045 pF is its value at the
# centre, 0.375 ns and 0.03 pF: 0.02 + 0.1125 + 0.12 + 0.1125 = 0.365 ns.

def surface(slew, load):
    return 0.02 + 0.3 * slew + 4 * load + 10 * slew * load


def gridded(tmp_path, name, slews, loads):
    values = ", ".join('"' + ", ".join(f"{surface(s, l):.6f}" for l in loads) + '"' for s in slews)
    axes = (f'index_1 ("{", ".join(str(s) for s in slews)}");\n'
            f'          index_2 ("{", ".join(str(l) for l in loads)}");')
    text = TABLE.read_text()
    start = text.index('index_1 ("0.0186, 0.0966', text.index('related_pin : "A"'))
    end = text.index(");", text.index("values (", start)) + 2
    path = tmp_path / name
    path.write_text(text[:start] + axes + f"\n          values ({values});" + text[end:])
    return path


def test_area_mean_does_not_move_with_the_grid(tmp_path):
    first = gridded(tmp_path, "first.lib", (0.1, 0.2, 0.4, 0.7), (0.01, 0.02, 0.05))
    second = gridded(tmp_path, "second.lib", (0.1, 0.3, 0.5, 0.7), (0.01, 0.03, 0.05))
    found = [row_of(rows([path], "cell_rise", slew="0.15:0.6", load="0.015:0.045")) for path in (first, second)]
    assert [r.area_mean for r in found] == pytest.approx([0.365, 0.365], abs=1e-12)
    assert [r.index_1_values for r in found] == ["0.2 0.4", "0.3 0.5"]
    assert found[0].mean != pytest.approx(found[1].mean)


@pytest.mark.parametrize("slew, load, message", [
    ("0.01:0.5", "0.002:0.02", "slew range 0.01:0.5 lies outside 0.0186 to 2.5074"),
    ("0.1:0.5", "0.002:0.2", "load range 0.002:0.2 lies outside 0.001 to 0.15"),
    ("0.5:0.1", "0.002:0.02", "runs backwards"),
    ("0.1", "0.002:0.02", "is not LOW:HIGH")])
def test_value_range_past_the_table_fails(slew, load, message):
    with pytest.raises(AverageError, match=message):
        rows([TABLE], "cell_rise", slew=slew, load=load)


def test_range_given_twice_fails():
    with pytest.raises(AverageError, match="once"):
        rows([TABLE], "cell_rise", index_1="2:4", slew="0.1:0.5", index_2="1:3")


# ----------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------

def test_unknown_table_fails():
    with pytest.raises(AverageError, match="unknown table cell_delay"):
        rows([TABLE], "cell_delay", index_1="1:2", index_2="1:2")


def test_library_without_the_table_fails():
    with pytest.raises(AverageError, match="no arc holds fall_transition"):
        rows([TABLE], "fall_transition", index_1="1:2", index_2="1:2")


def test_listed_cell_without_the_table_fails():
    with pytest.raises(AverageError, match="sg13g2_dfrbp_1 holds no cell_rise"):
        rows([TABLE], "cell_rise", index_1="1:2", index_2="1:2", cells=["sg13g2_nand2_1", "sg13g2_dfrbp_1"])
    assert {r.cell for r in rows([TABLE], "cell_rise", index_1="1:2", index_2="1:2",
                                 cells=["sg13g2_nand2_1"])} == {"sg13g2_nand2_1"}


def test_missing_file_fails(tmp_path):
    with pytest.raises(AverageError, match="no such library"):
        rows([tmp_path / "none.lib"], "cell_rise", index_1="1:2", index_2="1:2")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(TABLE.read_text().replace('values ("0.020', 'values ("x.020', 1))
    with pytest.raises(AverageError, match="not a number"):
        rows([path], "cell_rise", index_1="1:2", index_2="1:2")


# ----------------------------------------------------------------------
# Command line and rows written
# ----------------------------------------------------------------------

def test_command_line_writes_the_rows(tmp_path, capsys):
    out = tmp_path / "rows.csv"
    assert main(["average", str(TABLE), "--table", "cell_rise", "--index-1", "2:4", "--index-2", "1:3",
                 "--out", str(out)]) == 0
    found = list(csv.DictReader(out.open()))
    assert [(r["related_pin"], r["mean"]) for r in found] == [("A", "0.142"), ("B", "0.642")]
    assert "2 rows" in capsys.readouterr().out


def test_command_line_with_a_bad_range(tmp_path, capsys):
    assert main(["average", str(TABLE), "--table", "cell_rise", "--index-1", "2:9", "--index-2", "1:3",
                 "--out", str(tmp_path / "rows.csv")]) == 1
    assert "lies outside the 7 points" in capsys.readouterr().err


def test_rows_of_a_designers_check(tmp_path):
    """A designer's own check on the rows: arcs whose mean grows by more than a share."""
    before = rows([TABLE], "cell_rise", index_1="2:4", index_2="1:3")
    after = {(r.cell, r.related_pin): r.mean for r in rows([TABLE], "cell_rise", index_1="3:5", index_2="1:3")}
    grown = [(r.cell, r.related_pin) for r in before if after[(r.cell, r.related_pin)] / r.mean - 1 > 0.05]
    assert grown == [("sg13g2_nand2_1", "A")]
    assert write_rows(before, tmp_path / "rows.csv").read_text().splitlines()[0].startswith("corner,run,cell")


# ----------------------------------------------------------------------
# Grid of each row
# ----------------------------------------------------------------------

def test_rows_name_their_grid():
    from plinth.config import ROOT, load
    sample = ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    found = rows([sample], "cell_rise", slew="0.0966:0.3294", load="0.005:0.05")
    runs = load().grid_runs
    assert found and all(r.grid == f"refine run {runs[(r.cell, arc_key(r.related_pin, r.pin, r.timing_type))]}"
                         for r in found)
    case = rows([TABLE], "cell_rise", index_1="1:2", index_2="1:2")
    assert {r.grid for r in case} == {"not the committed grid"}
    (width,) = rows([TABLE], "rise_constraint", index_1="1:2")
    assert width.grid == "no committed grid"


# ----------------------------------------------------------------------
# Averages of a set
# ----------------------------------------------------------------------

@pytest.mark.parametrize("section, message", [
    ('[average]\ntables = ["cell_rise"]\nslew = "0.1:0.3"\nload = "0.005:0.05"\n', None),
    ('[average]\ntables = []\nslew = "0.1:0.3"\nload = "0.005:0.05"\n', "tables must be a list"),
    ('[average]\ntables = ["cell_rise"]\nslew = "0.1"\nload = "0.005:0.05"\n', "slew must be LOW:HIGH"),
    ('[average]\ntables = ["cell_rise"]\nslew = "0.1:0.3"\nload = "0.005:0.05"\nwhen = "!A"\n', "unknown keys when"),
    ("", "no \\[average\\] table")])
def test_average_settings(tmp_path, section, message):
    from plinth import config
    text = config.SHEET.read_text()
    start = text.index("[average]")
    end = text.index("\n\n", start)
    path = tmp_path / "sheet.toml"
    path.write_text(text[:start] + section + text[end + 1:])
    if message is None:
        assert config.load(path).average["tables"] == ["cell_rise"]
    else:
        with pytest.raises(config.ConfigError, match=message):
            config.load(path)


def test_set_averages_every_corner(tmp_path, monkeypatch):
    from plinth import config
    from plinth.products.average import average_set
    library = config.load()
    monkeypatch.setitem(library.sets, "case", {"cells": [], "corners": ["typ_1p20V_25C"]})
    monkeypatch.setattr(library, "average", {"tables": ["cell_rise"], "slew": "0.0966:0.3294", "load": "0.001:0.02"})
    folder = tmp_path / "sheets" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(TABLE.read_text())
    written = average_set(library, "case", tmp_path / "sheets", tmp_path / "average")
    found = list(csv.DictReader(written["cell_rise"].open()))
    assert [(r["corner"], r["related_pin"], r["index_1_values"]) for r in found] == \
        [("typ_1p20V_25C", "A", "0.0966 0.174 0.3294"), ("typ_1p20V_25C", "B", "0.0966 0.174 0.3294")]


def test_set_without_its_library_fails(tmp_path):
    from plinth import config
    from plinth.products.average import average_set
    with pytest.raises(AverageError, match="no such library"):
        average_set(config.load(), "ci", tmp_path, tmp_path / "average")


def test_command_line_takes_a_set_or_libraries(capsys):
    assert main(["average", str(TABLE), "--set", "ci"]) == 1
    assert "not both" in capsys.readouterr().err
    assert main(["average", "--index-1", "1:2"]) == 1
    assert "give libraries and --table, or --set" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Three-state output and empty ranges
# ----------------------------------------------------------------------

@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_three_state_loads_by_value_take_both_ends(table):
    """Z's external loads are printed totals less Z's printed capacitance, a few 1e-8 pF off the grid."""
    from plinth.config import ROOT
    sample = ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    found = rows([sample], table, slew="0.0966:0.3294", load="0.0468:0.078", cells=["sg13g2_ebufn_2"])
    (row,) = [r for r in found if (r.related_pin, r.timing_type) == ("A", "combinational")]
    assert row.index_2_values == "0.0468 0.078"


def test_value_range_between_grid_points_has_no_entries():
    row = row_of(rows([TABLE], "cell_rise", slew="0.2:0.3", load="0.005:0.02"))
    assert (row.index_1, row.entries, row.mean) == ("none", 0, None)
    assert row.area_mean > 0
