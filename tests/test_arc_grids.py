# ----------------------------------------------------------------------
# test_arc_grids.py
# Grids per arc: refinement, templates, OpenSTA and lookup
# ----------------------------------------------------------------------

import math
import re

import pytest

from conftest import CASES, distinct_rows, points
from plinth import config
from plinth.characterise.plan import COMBINATIONAL, DISABLE, ENABLE, PlanError, plan_cell
from plinth.characterise.refine import MET, ArcGrid, Bound, Sample, insertions, point_limit, refine_grids
from plinth.characterise.tables import assemble
from plinth.config import Corner
from plinth.datasheet import sta
from plinth.datasheet.sdf import liberty_tables
from plinth.liberty.lookup import bilinear
from plinth.liberty.reader import read_template
from plinth.liberty.writer import render

QUARTER = Bound(1.25, 0.5)
CORNER  = Corner(name="typ_1p20V_25C", models="mos_tt", vdd=1.2, temp=25.0)
CELL    = "case_nor2"


@pytest.fixture(scope="module")
def template():
    return read_template(CASES / "small.lib")


def shipped(template, arc):
    pin_plan = next(p for p in plan_cell(template.cell(CELL)).pins if p.key() == arc)
    return pin_plan.slews, pin_plan.loads


# ----------------------------------------------------------------------
# Two arcs of one output, bent in different intervals
# ----------------------------------------------------------------------
# A-Y bends along the slew axis only, B-Y along the load axis only, so
# bilinear lookup is exact along the other axis of each.

SURFACES = {
    "A-Y": lambda slew, load: 0.02 + 0.3 * math.exp(-slew / 0.08) + 2.0 * load,
    "B-Y": lambda slew, load: 0.02 + 0.1 * slew + 0.3 * math.exp(-load / 0.004),
}


def simulate(number, requests):
    return {key: {(key[1], "default", "cell_rise", "corner"): {p: SURFACES[key[1]](*p) for p in wanted}}
            for key, wanted in requests.items()}


@pytest.fixture(scope="module")
def refined(template):
    grids = [ArcGrid(CELL, arc, *shipped(template, arc), limit=250) for arc in SURFACES]
    return {grid.arc: grid for grid in refine_grids(grids, simulate, 6, QUARTER)}


def test_each_arc_refines_only_where_it_bends(template, refined):
    a, b = refined["A-Y"], refined["B-Y"]
    assert a.status == MET and b.status == MET
    assert len(a.slews) > 3 and a.loads == shipped(template, "A-Y")[1]
    assert len(b.loads) > 3 and b.slews == shipped(template, "B-Y")[0]
    assert (a.slews, a.loads) != (b.slews, b.loads)


# ----------------------------------------------------------------------
# Written templates, read by OpenSTA
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(template, refined, tmp_path_factory):
    grids = {(CELL, arc): (grid.slews, grid.loads) for arc, grid in refined.items()}
    plan = plan_cell(template.cell(CELL), grids)
    tables = assemble(plan, points(plan, distinct_rows))
    folder = tmp_path_factory.mktemp("arc_grids")
    path = folder / "arc_grids.lib"
    path.write_text(render(template, CORNER, [tables], "case"))
    (folder / "nor2_top.v").write_text((CASES / "nor2_top.v").read_text())
    return {"path": path, "folder": folder, "text": path.read_text(), "grids": grids}


def test_each_arc_has_its_own_template(written):
    text = written["text"]
    names = {}
    for block in text.split("timing () {")[1:]:
        related = re.search(r'related_pin : "(\w+)"', block).group(1)
        names[related] = re.search(r"cell_rise \((\w+)\)", block).group(1)
    assert names["A"] != names["B"]
    for related, arc in (("A", "A-Y"), ("B", "B-Y")):
        slews, loads = written["grids"][(CELL, arc)]
        body = text.split(f"lu_table_template ({names[related]}) {{")[1].split("}")[0]
        assert f'index_1 ("{", ".join(f"{x:.6g}" for x in slews)}");' in body
        assert f'index_2 ("{", ".join(f"{x:.6g}" for x in loads)}");' in body


def off_grid(slews, loads):
    """A point inside the second slew and first load interval, and one in the last interval of both."""
    def at(axis, index, share):
        return axis[index] + share * (axis[index + 1] - axis[index])
    return [(at(slews, 1, 0.37), at(loads, 0, 0.61)), (at(slews, len(slews) - 2, 0.71), at(loads, len(loads) - 2, 0.29))]


@pytest.mark.parametrize("related, arc", [("A", "A-Y"), ("B", "B-Y")])
def test_opensta_reads_each_arc_on_its_own_axes(written, related, arc):
    library = liberty_tables(written["path"])
    timing, = [t for t in library.cells[CELL] if t.related == related and not t.when]
    for slew, load in off_grid(*written["grids"][(CELL, arc)]):
        report = sta.run(sta.SCRIPTS / "dcalc.tcl",
                         {"liberty": written["path"], "netlist": written["folder"] / "nor2_top.v",
                          "top": "nor2_top", "slew": slew, "load": load, "from": f"gate/{related}", "to": "gate/Y"},
                         written["folder"])
        delays = {found.edge: found.delay for found in sta.dcalc_arcs(report)}
        for edge in ("rise", "fall"):
            index_1, index_2, rows = timing.tables[f"cell_{edge}"]
            assert (index_1, index_2) == written["grids"][(CELL, arc)]
            # report_dcalc prints six decimals in ns
            assert delays[edge] == pytest.approx(bilinear(index_1, index_2, rows, slew, load).value, abs=6e-7)


# ----------------------------------------------------------------------
# Lookup on each arc's own axes
# ----------------------------------------------------------------------

def test_lookup_on_each_arcs_axes_follows_the_bilinear_formula(written):
    library = liberty_tables(written["path"])
    axes = {}
    for related in ("A", "B"):
        timing, = [t for t in library.cells[CELL] if t.related == related and not t.when]
        index_1, index_2, rows = timing.tables["cell_rise"]
        axes[related] = (index_1, index_2)
        assert len({v for row in rows for v in row}) == len(index_1) * len(index_2)
        for slew, load in off_grid(index_1, index_2):
            assert slew not in index_1 and load not in index_2
            i = max(k for k in range(len(index_1) - 1) if index_1[k] <= slew)
            j = max(k for k in range(len(index_2) - 1) if index_2[k] <= load)
            u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
            v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
            formula = ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                       + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])
            assert bilinear(index_1, index_2, rows, slew, load).value == pytest.approx(formula, rel=1e-12)
    assert axes["A"] != axes["B"]


# ----------------------------------------------------------------------
# Point limits, counted per arc
# ----------------------------------------------------------------------

def test_limit_of_each_kind_of_arc():
    settings = config.load().refine
    assert point_limit(settings, ENABLE, True) == 625
    assert point_limit(settings, ENABLE, False) == 625
    assert point_limit(settings, COMBINATIONAL, True) == 250
    assert point_limit(settings, DISABLE, True) == 250
    assert point_limit(settings, COMBINATIONAL, False) == 400


def slew_miss(grid):
    low, high = grid.slews[0], grid.slews[1]
    return Sample(("A-Y", "default", "cell_rise", "corner"), (low + high) / 2, grid.loads[0], ("slew", low, high),
                  1.1, 1.0, QUARTER.share(1.1, 1.0))


# A grid grows by whole lines, so a limit is passed by a few points at least.
@pytest.mark.parametrize("kind, ci, slews, loads, grows", [
    (COMBINATIONAL, True, 24, 10, True),     # 250 of 250
    (COMBINATIONAL, True, 27, 9, False),     # 252 of 250
    (ENABLE, True, 24, 25, True),            # 625 of 625
    (ENABLE, True, 18, 33, False),           # 627 of 625
    (COMBINATIONAL, False, 39, 10, True),    # 400 of 400, a cell outside the CI set
    (COMBINATIONAL, False, 66, 6, False)])   # 402 of 400
def test_point_limit_stops_just_past_it(kind, ci, slews, loads, grows):
    limit = point_limit(config.load().refine, kind, ci)
    grid = ArcGrid("cell", "A-Y", [0.01 * (k + 1) for k in range(slews)], [0.001 * (k + 1) for k in range(loads)],
                   limit)
    added, _, refused = insertions(grid, [slew_miss(grid)])
    assert bool(added) == grows and refused == (0 if grows else 1)


def test_two_arcs_of_one_cell_count_apart():
    # each arc is at 240 points; a count over the output (480) would refuse both
    grids = [ArcGrid("cell", arc, [0.01 * (k + 1) for k in range(24)], [0.001 * (k + 1) for k in range(10)], 250)
             for arc in ("A-Y", "B-Y")]
    for grid in grids:
        added, _, refused = insertions(grid, [slew_miss(grid)])
        assert added and refused == 0


# ----------------------------------------------------------------------
# Committed grids that name no arc
# ----------------------------------------------------------------------

def test_grid_of_an_unknown_arc_is_refused(template):
    grids = {(CELL, "C-Y"): ((0.02, 0.2, 1.1), (0.001, 0.01, 0.06))}
    with pytest.raises(PlanError, match="name no arc of the cell: C-Y"):
        plan_cell(template.cell(CELL), grids)
