# ----------------------------------------------------------------------
# test_charlib.py
# CharLib adapter, reader and comparison
# ----------------------------------------------------------------------

import json
import re
import shutil
import subprocess

import pytest

from plinth import config, kit
from plinth.products.compare import read_library
from plinth.studies import charlib_adapter as adapter
from plinth.studies.charlib import (RAMP, CharlibError, Point, compare, configuration, read_charlib, shipped_axes,
                                    state_when, worst)

FIXTURES = config.ROOT / "tests" / "fixtures" / "charlib"
# this project's tables taken with CharLib's straight ramp, as the study compares them
PROJECT  = FIXTURES / "plinth_typ_1p20V_25C.lib"
CELLS    = ("sg13g2_inv_1", "sg13g2_xnor2_1")


def fixture_text(cell):
    return (FIXTURES / f"{cell}.lib").read_text()


def kept_of(cell):
    return [dict(state, cell=cell) for state in json.loads((FIXTURES / f"{cell}.json").read_text())["kept"]]


@pytest.fixture(scope="module")
def charlib():
    found = {}
    for cell in CELLS:
        found.update(read_charlib(FIXTURES / f"{cell}.lib"))
    return found


@pytest.fixture(scope="module")
def project():
    return read_library(PROJECT)


@pytest.fixture(scope="module")
def result(charlib, project):
    kept = [state for cell in CELLS for state in kept_of(cell)]
    return compare(charlib, project, kept)


# ----------------------------------------------------------------------
# Adapter
# ----------------------------------------------------------------------

def test_measure_results_are_read_from_ngspice_lines():
    lines = ["prop_in_out          =  5.649277e-11 targ=  1.054928e-09 trig=  1.0e-09",
             "trans_out = 3.1e-11",
             "No. of Data Rows : 1201",
             "other_name = 2.0"]
    assert adapter.measure_values(lines, ["PROP_IN_OUT", "trans_out"]) == {"prop_in_out": 5.649277e-11,
                                                                           "trans_out": 3.1e-11}
    assert adapter.measure_values(["prop_in_out = failed"], ["prop_in_out"]) == {}


def test_notes_on_stderr_pass_and_errors_fail():
    assert not adapter.stderr_failed(["Note: Starting dynamic gmin stepping", "Warning: trtol reset"])
    assert adapter.stderr_failed(["Note: Dynamic gmin stepping completed", "Error: measure prop_in_out failed"])


# ----------------------------------------------------------------------
# Configuration and reader
# ----------------------------------------------------------------------

def test_configuration_gives_the_kit_slews_over_the_ramp_share():
    from plinth.liberty.reader import read_template
    template = read_template(kit.shipped_liberty("typ_1p20V_25C"))
    cell = template.cell("sg13g2_nand2_1")
    slews, loads = shipped_axes(cell)
    corner = config.load().corner("typ_1p20V_25C")
    text = configuration(cell, corner, "cells.spice", "models.lib")
    found = [float(v) for v in re.search(r"slews: \[([^]]+)\]", text).group(1).split(",")]
    # 0.3294 ns from 20 to 80 % is 0.549 ns rail to rail
    assert found[3] == pytest.approx(0.549, abs=1e-12)
    assert found == pytest.approx([s / RAMP for s in slews], rel=1e-5)
    assert "functions: Y=!(A&B)" in text and "      - models.lib mos_tt" in text


def test_reader_takes_cells_in_lower_case_and_units(charlib):
    slews, loads, rows = charlib["sg13g2_inv_1"][("A", "Y", "combinational", "")]["cell_rise"]
    assert slews[3] == pytest.approx(0.549) and loads[1] == pytest.approx(0.0234)
    assert len(rows) == 7 and all(len(row) == 7 for row in rows)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:len(text) // 2], "not a readable Liberty file"),
    (lambda text: text.replace('capacitive_load_unit : "1pF"', 'capacitive_load_unit : "1nF"'), "is not one"),
    (lambda text: re.sub(r'\s*time_unit : "1ns";', "", text), "time_unit None"),
    (lambda text: re.sub(r"\s*values \([^;]*;", "", text, count=1), "not a number list")])
def test_a_garbled_or_truncated_charlib_liberty_fails(tmp_path, damage, message):
    path = tmp_path / "damaged.lib"
    path.write_text(damage(fixture_text("sg13g2_inv_1")))
    with pytest.raises(CharlibError, match=message):
        read_charlib(path)


def test_a_missing_charlib_liberty_fails(tmp_path):
    with pytest.raises(CharlibError, match="no CharLib Liberty"):
        read_charlib(tmp_path / "none.lib")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def test_every_entry_is_set_beside_the_default_and_the_kept_when_arc(result):
    # inv_1: 2 tables by 2 edges on 49 points; xnor2_1: 2 pins, each beside its default and one when arc
    assert len(result.points) == 4 * 49 + 2 * 4 * 49 * 2
    states = {(cell, related, edge): when for cell, related, output, edge, stable, when in result.states}
    assert states[("sg13g2_xnor2_1", "A", "rise")][3] == "!B"


def test_a_kept_state_names_its_when_arc(project):
    arcs = project.arcs["sg13g2_xnor2_1"]
    assert [key[3] for key in state_when(arcs, "A", "Y", {"B": "1"})] == ["B"]
    assert [key[3] for key in state_when(arcs, "A", "Y", {"B": "0"})] == ["!B"]
    assert state_when(arcs, "A", "Y", {}) == []


def test_an_arc_that_one_side_holds_is_listed(charlib, project):
    kept = [state for cell in CELLS for state in kept_of(cell)]
    found = compare(charlib, project, kept)
    # cells CharLib did not run are listed whole; every arc of inv_1 was compared
    assert "sg13g2_ebufn_2, the whole cell" in found.only_plinth
    assert not any(item.startswith("sg13g2_inv_1") for item in found.only_plinth)
    reason = compare(charlib, project, kept, {"sg13g2_ebufn_2": "three-state"})
    assert not any(item.startswith("sg13g2_ebufn_2") for item in reason.only_plinth)
    extra = dict(charlib)
    extra["sg13g2_nokit"] = charlib["sg13g2_inv_1"]
    assert "sg13g2_nokit, the whole cell" in compare(extra, project, kept).only_charlib


def test_transposed_axes_are_caught(charlib, project):
    # each table's slews and loads swapped, and its rows turned into columns
    turned = {}
    for cell, arcs in charlib.items():
        turned[cell] = {key: {name: (loads, slews, [list(column) for column in zip(*rows)])
                              for name, (slews, loads, rows) in tables.items()}
                        for key, tables in arcs.items()}
    with pytest.raises(CharlibError, match="may be swapped"):
        compare(turned, project, [])


def test_worst_of_two_unequal_entries_in_both_orders():
    small = Point("sg13g2_inv_1", "A to Y", "cell_rise", 0.3294, 0.0234, 0.1010, 0.1000)
    large = Point("sg13g2_nand2_1", "A to Y", "cell_rise", 0.3294, 0.0234, 0.1100, 0.1000)
    assert worst([small, large]) is large and worst([large, small]) is large
    # 10 % of 100 ps against the 5 ps bound
    assert large.share == pytest.approx(2.0)


def test_a_disagreement_past_the_bound_is_listed(charlib, project):
    changed = json.loads(json.dumps({cell: {"|".join(key): {name: list(table) for name, table in tables.items()}
                                            for key, tables in arcs.items()} for cell, arcs in charlib.items()}))
    arcs = {cell: {tuple(key.split("|")): {name: (tuple(t[0]), tuple(t[1]), [list(r) for r in t[2]])
                                           for name, t in tables.items()}
                   for key, tables in found.items()} for cell, found in changed.items()}
    slews, loads, rows = arcs["sg13g2_inv_1"][("A", "Y", "combinational", "")]["cell_rise"]
    rows[3][1] *= 1.06
    found = compare(arcs, project, [])
    listed = [p for p in found.disagreements if p.cell == "sg13g2_inv_1" and p.table == "cell_rise"]
    assert [(p.slew, p.load) for p in listed] == [(pytest.approx(0.3294), pytest.approx(0.0234))]


# ----------------------------------------------------------------------
# CharLib's ramp, a second simulation
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("charlib_ramp")
    shutil.copy(config.ROOT / "tests" / "cases" / "charlib_ramp.sp", folder / "charlib_ramp.sp")
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "charlib_ramp.sp"], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    values = {}
    for name in ("cell_rise", "cell_fall"):
        found = re.search(rf"^{name}[ \t]*=[ \t]*(\S+)", done.stdout, re.MULTILINE)
        assert found, f"no {name} in the log"
        values[name] = float(found.group(1)) * 1e9
    return values


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_rail_to_rail_ramp_agrees_with_charlib_and_with_plinth_at_0p6_of_the_index(plain, charlib, project, table):
    slews, loads, rows = charlib["sg13g2_inv_1"][("A", "Y", "combinational", "")][table]
    entry = rows[slews.index(0.549)][loads.index(0.0234)]
    index_1, index_2, values = project.arcs["sg13g2_inv_1"][("A", "Y", "combinational", "")][table]
    mine = values[index_1.index(0.3294)][[round(x, 6) for x in index_2].index(0.0234)]
    assert abs(plain[table] / entry - 1) <= 0.01, (table, plain[table], entry)
    assert abs(plain[table] / mine - 1) <= 0.01, (table, plain[table], mine)


def test_the_plain_deck_tells_the_edges_apart(plain):
    # the two edges of inv_1 differ by more than the 1 % match, so a swapped edge fails
    assert abs(plain["cell_rise"] / plain["cell_fall"] - 1) > 0.01


def test_a_disagreement_on_the_default_arc_has_its_cause_where_the_kept_state_agrees():
    from plinth.studies.charlib import Comparison
    default = Point("sg13g2_xnor2_1", "A to Y", "cell_fall", 0.0186, 0.001, 0.0469, 0.0712)
    agreeing = Point("sg13g2_xnor2_1", "A to Y when !B", "cell_fall", 0.0186, 0.001, 0.0469, 0.0470)
    missing = Point("sg13g2_xnor2_1", "A to Y when !B", "cell_fall", 0.0186, 0.001, 0.0469, 0.0600)
    assert Comparison(points=[default, agreeing]).cause(default)
    assert Comparison(points=[default, missing]).cause(default) is None
    assert Comparison(points=[default]).cause(default) is None
    assert Comparison(points=[default, missing]).cause(missing) is None


def test_table_points_of_each_tool_by_hand(charlib):
    from plinth.characterise.plan import plan_cell
    from plinth.liberty.reader import read_template
    from plinth.studies.charlib import charlib_points, plinth_points
    # xnor2_1 in CharLib: two pins of 7 by 7 points
    assert charlib_points(charlib["sg13g2_xnor2_1"]) == 98
    plan = plan_cell(read_template(kit.shipped_liberty("typ_1p20V_25C")).cell("sg13g2_xnor2_1"), config.load().grids)
    assert plinth_points(plan) == sum(len(pin.slews) * len(pin.loads) for pin in plan.pins) > 98
