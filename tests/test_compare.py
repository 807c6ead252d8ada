# ----------------------------------------------------------------------
# test_compare.py
# Comparison report and voltage trend by hand
# ----------------------------------------------------------------------

import csv
import re

import pytest

from conftest import CASES
from plinth import config
from plinth.cli import main
from plinth.products import compare as compared
from plinth.products.compare import (NEGATIVE, ONLY_A, ONLY_B, PERCENT, PS, CompareError, classify, compare,
                                     fit, read_library, statistics, trend)

A = CASES / "compare_a.lib"         # typ_1p20V_25C
B = CASES / "compare_b.lib"         # typ_1p50V_25C

INV      = ("A", "Y", "combinational", "")
ENABLE   = ("TE_B", "Z", "three_state_enable", "")
DISABLE  = ("TE_B", "Z", "three_state_disable", "")


@pytest.fixture(scope="module")
def libraries():
    return read_library(A), read_library(B)


def change_of(comparison, cell, key, table):
    (found,) = [c for c in comparison.tables if (c.cell, c.key, c.table) == (cell, key, table)]
    return found


# ----------------------------------------------------------------------
# One entry: per cent or ps
# ----------------------------------------------------------------------

@pytest.mark.parametrize("a, b, kind, value", [
    (0.039, 0.050, PS, 11.0),              # 39 ps against 50 ps, in ps
    (0.050, 0.039, PS, -11.0),
    (0.041, 0.050, PERCENT, 9 / 41 * 100),  # 41 ps against 50 ps, in per cent
    (0.050, 0.041, PERCENT, -18.0),
    (0.040, 0.040, PERCENT, 0.0),          # at the floor
    (-0.043, 0.050, NEGATIVE, None),
    (0.050, -0.381, NEGATIVE, None)])
def test_entry_is_given_in_percent_only_from_forty_ps(a, b, kind, value):
    found_kind, found_value = classify(a, b, 1000.0)
    assert found_kind == kind
    if value is not None:
        assert found_value == pytest.approx(value, abs=1e-9)


# ----------------------------------------------------------------------
# Two libraries by hand
# ----------------------------------------------------------------------
# inv_1 A to Y cell_rise (ns) in A and B:
#   0.050 0.120      0.041 0.090     -18 %, -25 %
#   0.039 0.200      0.030 0.150      -9 ps, -25 %
# Mean over the entries in per cent is -68 / 3 = -22.667 %. From B to A
# the same entries give +21.951, +33.333 and +33.333 %, and +9 ps.

def test_hand_calculation_from_a_to_b(libraries):
    change = change_of(compare(*libraries), "sg13g2_inv_1", INV, "cell_rise")
    mean, least, greatest = statistics(change.percent)
    assert (mean, least, greatest) == pytest.approx((-68 / 3, -25.0, -18.0))
    assert change.picoseconds == pytest.approx([-9.0])
    assert not change.looked_up and change.negative == []


def test_hand_calculation_from_b_to_a(libraries):
    change = change_of(compare(*reversed(libraries)), "sg13g2_inv_1", INV, "cell_rise")
    mean, least, greatest = statistics(change.percent)
    assert (mean, least, greatest) == pytest.approx(((9 / 41 + 1 / 3 + 1 / 3) * 100 / 3, 9 / 41 * 100, 100 / 3))
    assert change.picoseconds == pytest.approx([9.0])


def test_negative_entry_is_listed_apart_and_out_of_the_mean(libraries):
    # enable cell_rise: 0.080 0.100 / -0.043 0.060 against 0.070 0.090 / -0.381 0.050
    change = change_of(compare(*libraries), "sg13g2_ebufn_2", ENABLE, "cell_rise")
    assert change.negative == [(0.5, pytest.approx(0.001), -0.043, -0.381)]
    assert statistics(change.percent)[0] == pytest.approx((-12.5 - 10 - 100 / 6) / 3)
    assert len(change.percent) == 3 and change.picoseconds == []


@pytest.mark.parametrize("table", ["cell_fall", "rise_transition", "fall_transition"])
def test_three_state_axis_lines_up_on_external_load(libraries, table):
    # Z's index_2 is the total net capacitance, with 4.0 and 4.5 fF of Z on the rise edge, 5.0 and 5.2 fF on fall
    change = change_of(compare(*libraries), "sg13g2_ebufn_2", ENABLE, table)
    assert not change.looked_up
    assert statistics(change.percent) == pytest.approx((-10.0, -10.0, -10.0))


# inv_1 cell_fall: A on 0.1, 0.35 ns by 0.01, 0.035 pF, B on 0.1, 0.3,
# 0.4 ns by 0.01, 0.03, 0.04 pF with every entry different. A's point
# 0.35 ns, 0.035 pF lies off B's grid in its last interval on both axes,
# at the middle of each, so B there is the mean of its four entries
# 0.150, 0.185, 0.172 and 0.214 = 0.18025 ns, +12.65625 % from 0.160 ns.

def test_grid_that_differs_is_looked_up_on_a_points(libraries):
    change = change_of(compare(*libraries), "sg13g2_inv_1", INV, "cell_fall")
    assert change.looked_up and change.extrapolated == 0
    assert sorted(change.percent) == pytest.approx(sorted([20.0, 25.0, 21.875, 12.65625]))


def test_points_past_b_grid_are_counted():
    # B's 3 by 3 points set on A's grid: 0.4 ns lies past 0.35 ns, and 0.04 pF past 0.035 pF
    change = change_of(compare(*reversed([read_library(A), read_library(B)])), "sg13g2_inv_1", INV, "cell_fall")
    assert (change.looked_up, change.extrapolated, change.points) == (True, 5, 9)


def test_pin_capacitance_change(libraries):
    pins = {(p.cell, p.pin, p.edge): p for p in compare(*libraries).pins}
    assert pins[("sg13g2_inv_1", "A", "rise")].change_pct == pytest.approx(0.2 / 3.1 * 100)
    assert pins[("sg13g2_ebufn_2", "Z", "rise")].change_pct == pytest.approx(12.5)
    assert pins[("sg13g2_ebufn_2", "Z", "fall")].change_pct == pytest.approx(4.0)


def test_pin_only_in_a_is_listed(tmp_path, libraries):
    text = B.read_text()
    start = text.index("    pin (TE_B) {")
    end = text.index("    pin (Z) {")
    path = tmp_path / "no_te_b.lib"
    path.write_text(text[:start] + text[end:])
    pins = {(p.cell, p.pin, p.edge): p for p in compare(libraries[0], read_library(path)).pins}
    assert pins[("sg13g2_ebufn_2", "TE_B", "rise")].presence == ONLY_A
    assert pins[("sg13g2_ebufn_2", "TE_B", "rise")].change_pct is None


def test_pin_with_one_capacitance_gives_it_for_both_edges(tmp_path, libraries):
    path = edited(tmp_path, B, "      rise_capacitance : 0.0033;\n      fall_capacitance : 0.0029;\n", "")
    pins = {(p.cell, p.pin, p.edge): p for p in compare(libraries[0], read_library(path)).pins}
    assert pins[("sg13g2_inv_1", "A", "rise")].b == pytest.approx(3.2)
    assert pins[("sg13g2_inv_1", "A", "fall")].change_pct == pytest.approx(0.3 / 2.9 * 100)


def test_pin_of_zero_capacitance_has_no_percent(tmp_path, libraries):
    path = edited(tmp_path, A, "      rise_capacitance : 0.0031;", "      rise_capacitance : 0;")
    comparison = compare(read_library(path), libraries[1])
    pins = {(p.cell, p.pin, p.edge): p for p in comparison.pins}
    assert pins[("sg13g2_inv_1", "A", "rise")].change_pct is None
    assert "| sg13g2_inv_1 | A | rise |" not in compared.summary(comparison, [])


def test_cell_only_in_a_and_arc_only_in_b_are_listed(libraries):
    comparison = compare(*libraries)
    assert comparison.cells == {ONLY_A: ["sg13g2_nand2_1"], ONLY_B: []}
    assert change_of(comparison, "sg13g2_ebufn_2", DISABLE, "cell_rise").presence == ONLY_B
    swapped = compare(*reversed(libraries))
    assert swapped.cells == {ONLY_A: [], ONLY_B: ["sg13g2_nand2_1"]}
    assert change_of(swapped, "sg13g2_ebufn_2", DISABLE, "cell_rise").presence == ONLY_A


def test_largest_change_in_both_orders(libraries):
    comparison = compare(*libraries)
    (worst,) = compared.largest(comparison, 1)
    assert (worst.cell, worst.table) == ("sg13g2_inv_1", "cell_rise")
    comparison.tables.reverse()
    assert compared.largest(comparison, 1)[0] is worst


# ----------------------------------------------------------------------
# Written files
# ----------------------------------------------------------------------

def test_files_are_written(tmp_path, libraries):
    record = compared.write_comparison(compare(*libraries), tmp_path)
    rows = list(csv.DictReader((tmp_path / "changes.csv").open()))
    row = next(r for r in rows if r["cell"] == "sg13g2_inv_1" and r["table"] == "cell_rise")
    assert (row["mean_pct"], row["min_pct"], row["max_pct"], row["mean_ps"]) == ("-22.67", "-25.00", "-18.00",
                                                                                   "-9.00")
    assert any(r["presence"] == ONLY_B for r in rows)
    pins = {(r["cell"], r["pin"], r["edge"]): r for r in csv.DictReader((tmp_path / "capacitance.csv").open())}
    row = pins[("sg13g2_inv_1", "A", "rise")]
    assert (row["a_ff"], row["b_ff"], row["change_ff"], row["change_pct"]) == ("3.1000", "3.3000", "0.2000", "6.45")
    negative = list(csv.DictReader((tmp_path / "negative.csv").open()))
    assert [(r["cell"], r["table"], r["a"], r["b"]) for r in negative] == [("sg13g2_ebufn_2", "cell_rise",
                                                                            "-0.043", "-0.381")]
    text = (tmp_path / "summary.md").read_text()
    assert "| sg13g2_inv_1 | A to Y combinational | cell_rise | -22.67 | -25.00 | -18.00 | 3 of 4 |" in text
    assert "- sg13g2_nand2_1 (only in A)" in text
    assert record["largest"]["mean_pct"] == pytest.approx(-68 / 3)
    assert sorted(path.name for path in tmp_path.glob("*.png")) == ["change-sg13g2_ebufn_2.png",
                                                                   "change-sg13g2_inv_1.png"]


# ----------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------

def edited(tmp_path, source, old, new, name="edited.lib"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(CompareError, match="no such library"):
        read_library(tmp_path / "none.lib")


@pytest.mark.parametrize("old, new, message", [
    ("cell (sg13g2_inv_1) {", "cell (sg13g2_inv_1 {", "not a readable Liberty file"),
    ("library (sg13g2_stdcell_typ_1p20V_25C)", "library (sg13g2_stdcell)", "does not name a corner"),
    ("voltage : 1.2;", "voltage : 1.3;", "do not match the name"),
    ('time_unit : "1ns";', "", "no time_unit"),
    ('values ("0.050, 0.120", "0.039, 0.200");', 'values ("0.050, 0.120");', "is not 2 rows of 2"),
    ('values ("0.050, 0.120", "0.039, 0.200");', 'values ("0.050, x", "0.039, 0.200");', "not a number")])
def test_garbled_library_fails(tmp_path, old, new, message):
    with pytest.raises(CompareError, match=message):
        read_library(edited(tmp_path, A, old, new))


def test_libraries_of_two_kits_fail(tmp_path, libraries):
    other = read_library(edited(tmp_path, B, "library (sg13g2_stdcell_typ_1p50V_25C)",
                                "library (nokit_typ_1p50V_25C)"))
    with pytest.raises(CompareError, match="two kits, sg13g2_stdcell and nokit"):
        compare(libraries[0], other)


def test_libraries_in_two_units_fail(tmp_path, libraries):
    other = read_library(edited(tmp_path, B, 'time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(CompareError, match="differ in time_unit, 1ns and 1ps"):
        compare(libraries[0], other)


# ----------------------------------------------------------------------
# Voltage trend
# ----------------------------------------------------------------------
# Three libraries of typ at 25 C whose every table value is library A's
# times 1.2 at 1.08 V, 1.0 at 1.20 V and 0.9 at 1.32 V. The mean changes
# from 1.20 V are +20, 0 and -10 %. The line through them has the slope
# -3.6 / 0.0288 = -125 %/V, the intercept 10 / 3 + 150 %, and residuals
# 5 / 3, -10 / 3 and 5 / 3 %, whose RMS is sqrt(50 / 9) %.

def scaled(tmp_path, factor, volts):
    text = A.read_text()
    corner = f"typ_{volts.replace('.', 'p')}V_25C"
    text = text.replace("typ_1p20V_25C", corner).replace("voltage : 1.2;", f"voltage : {volts};")

    def times(match):
        return re.sub(r"-?[0-9]+\.[0-9]+", lambda number: f"{float(number.group()) * factor:.6g}", match.group())

    path = tmp_path / f"{corner}.lib"
    path.write_text(re.sub(r"values \(.*\);", times, text))
    return read_library(path)


@pytest.fixture
def series(tmp_path):
    return [scaled(tmp_path, 1.0, "1.20"), scaled(tmp_path, 1.2, "1.08"), scaled(tmp_path, 0.9, "1.32")]


def test_fit_by_hand():
    slope, intercept, residual = fit([1.08, 1.20, 1.32], [20.0, 0.0, -10.0])
    assert (slope, intercept, residual) == pytest.approx((-125.0, 10 / 3 + 150, (50 / 9) ** 0.5))


def test_trend_of_a_scaled_series(series):
    result = trend(series)
    assert [library.voltage for library in result.libraries] == [1.08, 1.20, 1.32]
    rise = next(t for t in result.tables if (t.cell, t.key, t.table) == ("sg13g2_inv_1", INV, "cell_rise"))
    # 0.039 ns times 0.9 is below 40 ps, so three of four entries qualify
    assert (rise.qualifying, rise.points) == (3, 4)
    assert rise.changes == pytest.approx([20.0, 0.0, -10.0])
    assert (rise.slope, rise.residual) == pytest.approx((-125.0, (50 / 9) ** 0.5))
    enable = next(t for t in result.tables if (t.cell, t.key, t.table) == ("sg13g2_ebufn_2", ENABLE, "cell_rise"))
    assert enable.qualifying == 3
    # capacitance is not scaled, so each pin's line is flat
    assert all(pin[4] == pytest.approx(0.0) for pin in result.pins)


# inv_1 cell_rise (ns) and A's rise capacitance (pF) in a series whose
# entries do not all scale alike:
#   1.08 V   0.060 0.144 / 0.0462 0.240    0.0034
#   1.20 V   0.050 0.120 / 0.042  0.200    0.0031
#   1.32 V   0.045 0.108 / 0.0378 -0.010   0.0029
# Only the first row is at least 40 ps and positive at every voltage, so
# the changes are +20, 0 and -10 % over it alone. Taking each voltage's
# own entries would give (20 + 20 + 10 + 20) / 4 = 17.5 % at 1.08 V.

def varied(tmp_path, volts, rise, capacitance):
    text = A.read_text().replace('values ("0.050, 0.120", "0.039, 0.200");', f"values ({rise});")
    text = text.replace("rise_capacitance : 0.0031;", f"rise_capacitance : {capacitance};")
    corner = f"typ_{volts.replace('.', 'p')}V_25C"
    path = tmp_path / f"{corner}.lib"
    path.write_text(text.replace("typ_1p20V_25C", corner).replace("voltage : 1.2;", f"voltage : {volts};"))
    return read_library(path)


def test_trend_takes_only_entries_that_qualify_at_every_voltage(tmp_path):
    result = trend([varied(tmp_path, "1.20", '"0.050, 0.120", "0.042, 0.200"', "0.0031"),
                    varied(tmp_path, "1.08", '"0.060, 0.144", "0.0462, 0.240"', "0.0034"),
                    varied(tmp_path, "1.32", '"0.045, 0.108", "0.0378, -0.010"', "0.0029")])
    rise = next(t for t in result.tables if (t.cell, t.key, t.table) == ("sg13g2_inv_1", INV, "cell_rise"))
    assert (rise.qualifying, rise.changes) == (2, pytest.approx([20.0, 0.0, -10.0]))
    (pin,) = [p for p in result.pins if p[:3] == ("sg13g2_inv_1", "A", "rise")]
    assert pin[3] == pytest.approx([0.3 / 3.1 * 100, 0.0, -0.2 / 3.1 * 100])
    # with voltages 0.12 V apart the slope is (last - first) / 0.24 V
    assert pin[4] == pytest.approx(-0.5 / 3.1 * 100 / 0.24)


def test_trend_files_are_written(tmp_path, series):
    record = compared.write_trend(trend(series), tmp_path / "trend")
    assert record["range"] == "1.08 to 1.32 V"
    text = (tmp_path / "trend" / "trend.md").read_text()
    assert "fitted to the changes against voltage from 1.08 to 1.32 V" in text
    assert (tmp_path / "trend" / "trend-sg13g2_inv_1.png").is_file()
    rows = list(csv.DictReader((tmp_path / "trend" / "trend.csv").open()))
    row = next(r for r in rows if r["cell"] == "sg13g2_inv_1" and r["table"] == "cell_rise")
    assert (row["slope_pct_per_v"], row["qualifying"]) == ("-125.000", "3")


def test_trend_of_two_temperatures_fails(tmp_path, series):
    renamed = edited(tmp_path, A, "typ_1p20V_25C", "typ_1p20V_125C", "renamed.lib")
    hot = read_library(edited(tmp_path, renamed, "temperature : 25;", "temperature : 125;", "hot.lib"))
    with pytest.raises(CompareError, match="differ only in voltage"):
        trend([series[1], series[2], hot])


def test_trend_of_two_libraries_fails(series):
    with pytest.raises(CompareError, match="three or more"):
        trend(series[:2])


def test_fit_of_two_points_fails():
    with pytest.raises(CompareError, match="three or more points"):
        fit([1.08, 1.20], [1.0, 0.0])


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line(tmp_path, capsys):
    assert main(["compare", str(A), str(B), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "changes.csv").is_file() and (tmp_path / "summary.md").is_file()
    assert "typ_1p20V_25C to typ_1p50V_25C" in capsys.readouterr().out


def test_command_line_with_a_missing_file(tmp_path, capsys):
    assert main(["compare", str(A), str(tmp_path / "none.lib"), "--out", str(tmp_path)]) == 1
    assert "no such library" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Comparisons a set names
# ----------------------------------------------------------------------

CORNERS = '["typ_1p20V_25C", "typ_1p50V_25C", "typ_1p08V_25C", "typ_1p32V_25C"]'


@pytest.mark.parametrize("entries, message", [
    ('compare = [["typ_1p20V_25C", "typ_1p50V_25C"]]\ntrend = ["typ_1p20V_25C", "typ_1p08V_25C", "typ_1p32V_25C"]\n',
     None),
    ('compare = [["typ_1p20V_25C", "slow_1p08V_125C"]]\n', "is not two of the set's corners"),
    ('compare = [["typ_1p20V_25C", "typ_1p20V_25C"]]\n', "is not two of the set's corners"),
    ('compare = [["typ_1p20V_25C"]]\n', "is not two of the set's corners"),
    ('trend = ["typ_1p20V_25C", "typ_1p08V_25C"]\n', "is not three or more"),
    ('trend = ["typ_1p20V_25C", "typ_1p08V_25C", "typ_1p08V_25C"]\n', "is not three or more")])
def test_set_names_pairs_and_a_trend_of_its_corners(tmp_path, entries, message):
    text = config.SHEET.read_text().split("# Grids written by plinth refine")[0]
    path = tmp_path / "sheet.toml"
    path.write_text(text + f'[set.case]\ncells = ["sg13g2_inv_1"]\ncorners = {CORNERS}\n' + entries)
    if message is None:
        assert config.load(path).set("case")["compare"] == [["typ_1p20V_25C", "typ_1p50V_25C"]]
    else:
        with pytest.raises(config.ConfigError, match=message):
            config.load(path)


def test_committed_sets_compare_the_pairs_of_the_issue():
    library = config.load()
    assert library.set("ci")["compare"] == [["typ_1p20V_25C", "typ_1p50V_25C"], ["slow_1p08V_125C", "slow_1p35V_125C"]]
    voltages = sorted(library.corner(c).vdd for c in library.set("full")["trend"])
    assert voltages == [1.08, 1.20, 1.32, 1.50]


def sheets_of(tmp_path, *sources):
    for source, corner in sources:
        folder = tmp_path / "sheets" / corner
        folder.mkdir(parents=True)
        (folder / f"sg13g2_stdcell_{corner}.lib").write_text(source.read_text())
    return tmp_path / "sheets"


def test_set_writes_each_pair_and_its_record(tmp_path, monkeypatch):
    library = config.load()
    monkeypatch.setitem(library.sets, "case", {"cells": [], "corners": [], "compare": [["typ_1p20V_25C",
                                                                                         "typ_1p50V_25C"]]})
    sheets = sheets_of(tmp_path, (A, "typ_1p20V_25C"), (B, "typ_1p50V_25C"))
    found = compared.compare_set(library, "case", sheets, tmp_path / "compare")
    (pair,) = found["pairs"]
    assert (pair["a"], pair["b"], found["trend"]) == ("typ_1p20V_25C", "typ_1p50V_25C", None)
    assert (tmp_path / "compare" / "typ_1p20V_25C-typ_1p50V_25C" / "changes.csv").is_file()
    text = "\n".join(compared.set_lines(found))
    assert "| typ_1p20V_25C | typ_1p50V_25C | cell_rise | -17.86 |" in text
    assert "Present in one library only: sg13g2_ebufn_2 TE_B to Z three_state_disable cell_rise (only in B)" in text


def test_set_without_a_library_fails(tmp_path, monkeypatch):
    library = config.load()
    monkeypatch.setitem(library.sets, "case", {"cells": [], "corners": [], "compare": [["typ_1p20V_25C",
                                                                                         "typ_1p50V_25C"]]})
    sheets = sheets_of(tmp_path, (A, "typ_1p20V_25C"))
    with pytest.raises(CompareError, match="no such library"):
        compared.compare_set(library, "case", sheets, tmp_path / "compare")


def test_set_without_comparisons_fails(tmp_path):
    library = config.load()
    library.sets["bare"] = {"cells": ["sg13g2_inv_1"], "corners": ["typ_1p20V_25C"]}
    with pytest.raises(CompareError, match="names no comparison"):
        compared.compare_set(library, "bare", tmp_path, tmp_path)


def test_garbled_set_record_fails():
    with pytest.raises(CompareError, match="garbled comparison record"):
        compared.set_lines({"pairs": [{"a": "typ_1p20V_25C"}]})


def test_command_line_with_a_series(tmp_path, series, capsys):
    paths = [str(library.path) for library in series]
    assert main(["compare", *paths, "--out", str(tmp_path / "out")]) == 0
    printed = capsys.readouterr().out
    assert "typ_1p20V_25C to typ_1p08V_25C" in printed and "trend over 1.08 to 1.32 V" in printed
    assert (tmp_path / "out" / "typ_1p20V_25C-typ_1p32V_25C" / "changes.csv").is_file()
    assert (tmp_path / "out" / "trend" / "trend.md").is_file()
