# ----------------------------------------------------------------------
# test_refine.py
# Grid refinement: quarter points, limits, misses, committed grids
# ----------------------------------------------------------------------

import json
import math
import tomllib

import pytest

from plinth import config
from plinth.characterise.plan import COMBINATIONAL, PlanError, _refined
from plinth.characterise.refine import (MET, OPEN, POINT_LIMIT, ROUND_LIMIT, ArcGrid, Bound, RefineError, Sample,
                                        grid_blocks, insertions, judge, lattices, load_grids,
                                        point_limit, quarter_points, refine_grids, report, sample_points,
                                        setting_up, store_grids, verdict)
from plinth.characterise import refine as refining

QUARTER = Bound(1.25, 0.5)
WHOLE   = Bound(5.0, 2.0)
SLEWS   = (0.1, 0.3, 0.7)
LOADS   = (0.01, 0.03)
TABLE   = ("A-Y", "default", "cell_rise", "fast")


def plane(slew, load):
    return 1.0 + 2.0 * slew + 5.0 * load


def simulator(surface, seen=None):
    """A simulate callback over an analytic surface (ns), recording each round's requests."""
    def simulate(number, requests):
        if seen is not None:
            seen[number] = {key: set(points) for key, points in requests.items()}
        return {key: {TABLE: {p: surface(*p) for p in points}} for key, points in requests.items()}
    return simulate


def arc_grid(limit=400, slews=SLEWS, loads=LOADS):
    return ArcGrid("cell", "A-Y", slews, loads, limit)


def sample(simulated, table_value, table=TABLE, interval=("slew", 0.3, 0.7), slew=0.5):
    return Sample(table, slew, 0.01, interval, table_value, simulated, QUARTER.share(table_value, simulated))


# ----------------------------------------------------------------------
# The bound
# ----------------------------------------------------------------------

def test_larger_of_percent_and_picoseconds():
    # 1.25 % of 1 ns is 12.5 ps; 0.5 ps rules below 40 ps
    assert QUARTER.share(1.0126, 1.0) > 1 > QUARTER.share(1.0124, 1.0)
    assert QUARTER.share(0.0206, 0.020) > 1 > QUARTER.share(0.0204, 0.020)
    assert QUARTER.share(0.9874, 1.0) > 1


# ----------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------

def test_first_round_samples_quarter_points_of_every_interval_the_last_included():
    points = sample_points(arc_grid())
    slews = sorted({s for s, c in points if s not in SLEWS})
    loads = sorted({c for s, c in points if c not in LOADS})
    assert slews == pytest.approx([0.15, 0.2, 0.25, 0.4, 0.5, 0.6])
    assert loads == pytest.approx([0.015, 0.02, 0.025])
    assert points[(0.6, 0.03)] == ("slew", 0.3, 0.7)
    assert points[(0.7, 0.025)] == ("load", 0.01, 0.03)
    # on the grid lines of the other axis only
    assert not any(s not in SLEWS and c not in LOADS for s, c in points)


def test_lattices_group_rows_that_share_their_loads():
    points = {(0.1, 0.01), (0.1, 0.02), (0.3, 0.01), (0.3, 0.02), (0.2, 0.01)}
    assert lattices(points) == [((0.1, 0.3), (0.01, 0.02)), ((0.2,), (0.01,))]


def test_plane_is_met_in_one_round_without_a_point():
    result, = refine_grids([arc_grid()], simulator(plane), 6, QUARTER)
    assert (result.status, result.slews, result.loads) == (MET, SLEWS, LOADS)
    assert result.worst == [pytest.approx(0.0, abs=1e-9)]


def bend(height):
    """A plane with one full sine period in the slew interval 0.3 to 0.7: exact at its midpoint."""
    def surface(slew, load):
        inside = 0.3 < slew < 0.7
        return plane(slew, load) + (height * math.sin(2 * math.pi * (slew - 0.3) / 0.4) if inside else 0.0)
    return surface


def test_quarter_point_miss_gains_a_point_where_the_midpoint_is_exact():
    seen = {}
    result, = refine_grids([arc_grid()], simulator(bend(0.05), seen), 1, QUARTER)
    midpoint = [s for s in result.misses if s.slew == pytest.approx(0.5)]
    assert midpoint == []
    result, = refine_grids([arc_grid()], simulator(bend(0.05)), 6, QUARTER)
    assert result.status == MET
    assert any(s in quarter_points(0.3, 0.7) and s != 0.5 for s in result.slews)


@pytest.mark.parametrize("error, inserted", [(0.0130, True), (0.0120, False), (-0.0130, True), (-0.0120, False)])
def test_sample_just_past_the_quarter_bound_gains_a_point(error, inserted):
    # lookup misses by error / (1 + error) of the simulated value at slew 0.4, above 40 ps
    def surface(slew, load):
        return plane(slew, load) * (1 + error if abs(slew - 0.4) < 1e-9 else 1.0)
    result, = refine_grids([arc_grid()], simulator(surface), 2, QUARTER)
    assert (0.4 in result.slews) == inserted


def test_refined_grid_keeps_every_shipped_point():
    result, = refine_grids([arc_grid()], simulator(lambda s, c: math.exp(-s / 0.05) + c), 6, QUARTER)
    assert set(SLEWS) <= set(result.slews) and set(LOADS) <= set(result.loads)
    assert len(result.slews) > len(SLEWS)


# ----------------------------------------------------------------------
# Rounds
# ----------------------------------------------------------------------

def steep(slew, load):
    return 0.02 + 0.5 * math.exp(-slew / 0.04) + 3.0 * load


def rounds_needed():
    result, = refine_grids([arc_grid()], simulator(steep), 20, QUARTER)
    assert result.status == MET
    return len(result.worst)


def test_arc_missing_in_round_two_is_sampled_in_round_three():
    seen = {}
    result, = refine_grids([arc_grid()], simulator(steep, seen), 6, QUARTER)
    assert len(seen) >= 3
    inserted_in_two = result.added[1][0]
    assert inserted_in_two
    grid = sorted(set(SLEWS) | set(result.added[0][0]) | set(inserted_in_two))
    third = {s for s, c in seen[3][("cell", "A-Y")]}
    for value in inserted_in_two:
        index = grid.index(value)
        for low, high in ((grid[index - 1], value), (value, grid[index + 1])):
            assert set(quarter_points(low, high)) <= third


def test_round_limit_stops_a_case_one_past_it():
    needed = rounds_needed()
    assert needed >= 3
    stopped, = refine_grids([arc_grid()], simulator(steep), needed - 1, QUARTER)
    assert stopped.status == ROUND_LIMIT and stopped.misses
    # the last round inserts nothing, so the committed grid is the judged one
    assert len(stopped.added) == needed - 2
    inside, = refine_grids([arc_grid()], simulator(steep), needed, QUARTER)
    assert inside.status == MET


def test_point_limit_stops_a_case_one_past_it():
    # one slew insertion takes the 3 by 2 grid to 8 points
    stopped, = refine_grids([arc_grid(limit=7)], simulator(bend(0.05)), 6, QUARTER)
    assert stopped.status == POINT_LIMIT and stopped.misses
    assert (stopped.slews, stopped.loads) == (SLEWS, LOADS)
    inside, = refine_grids([arc_grid(limit=8)], simulator(bend(0.05)), 6, QUARTER)
    assert inside.size == 8 and len(inside.worst) >= 2


# A cell outside the CI set may take 400 points an arc. The bend needs a
# slew line, which adds one point per load; the padding slews lie on the
# plane and need none.

def outside_ci_grid(slews):
    padding = tuple(0.8 + 0.1 * k for k in range(slews - len(SLEWS)))
    loads = tuple(0.01 * (k + 1) for k in range(6))
    return ArcGrid("cell", "A-Y", SLEWS + padding, loads, point_limit(config.load().refine, COMBINATIONAL, False))


def test_limit_outside_the_ci_set_stops_a_case_just_past_it():
    grid = outside_ci_grid(66)
    assert (grid.limit, grid.size) == (400, 396)
    stopped, = refine_grids([grid], simulator(bend(0.05)), 6, QUARTER)
    assert stopped.status == POINT_LIMIT and stopped.misses
    assert stopped.size == 396
    inside, = refine_grids([outside_ci_grid(65)], simulator(bend(0.05)), 6, QUARTER)
    assert inside.status == POINT_LIMIT and inside.size == 396


def test_point_limit_takes_the_largest_misses_that_fit():
    small = sample(1.0, 1.02, interval=("slew", 0.1, 0.3), slew=0.2)
    large = sample(1.0, 1.05, interval=("slew", 0.3, 0.7), slew=0.5)
    for order in ([small, large], [large, small]):
        assert insertions(arc_grid(limit=8), order) == ([0.5], [], 1)
        assert insertions(arc_grid(limit=10), order) == ([0.2, 0.5], [], 0)


def test_worst_sample_of_an_interval_is_inserted_in_either_order():
    quarter = sample(1.0, 1.02, slew=0.4)
    three   = sample(1.0, 1.05, slew=0.6)
    for order in ([quarter, three], [three, quarter]):
        assert insertions(arc_grid(), order) == ([0.6], [], 0)


# ----------------------------------------------------------------------
# Misses at a limit
# ----------------------------------------------------------------------

def stopped_with(*misses):
    result = arc_grid()
    result.status, result.misses = ROUND_LIMIT, list(misses)
    return result


@pytest.mark.parametrize("simulated, table_value, left", [
    (1.0, 1.0505, True), (1.0, 1.0495, False),           # 5 % of 1 ns
    (0.010, 0.01201, True), (0.010, 0.01199, False)])    # 2 ps below 40 ps
def test_miss_past_the_whole_bound_leaves_the_arc_out(simulated, table_value, left):
    found = verdict([stopped_with(sample(simulated, table_value))], WHOLE)
    assert bool(found.left_out) == left
    assert bool(found.pending) != left
    if left:
        assert [(arc, corner) for _, arc, corner, _ in found.left_out] == [("A-Y", "fast")]


def test_worst_miss_of_each_arc_and_corner_is_named_in_either_order():
    mild   = sample(1.0, 1.06)
    severe = sample(1.0, 1.09)
    other  = sample(1.0, 1.07, table=("B-Y", "default", "cell_fall", "fast"))
    for order in ([mild, severe, other], [other, severe, mild]):
        found = verdict([stopped_with(*order)], WHOLE)
        assert [(arc, round(s.table_value, 2)) for _, arc, _, s in found.left_out] == [("A-Y", 1.09), ("B-Y", 1.07)]


def test_pending_figure_is_the_worst_within_the_whole_bound():
    near  = sample(1.0, 1.02)
    worse = sample(1.0, 1.04)
    for order in ([near, worse], [worse, near]):
        (_, worst), = verdict([stopped_with(*order)], WHOLE).pending
        assert worst.table_value == 1.04


def test_arc_left_out_at_a_corner_stands_pending_there_no_more():
    beyond    = sample(1.0, 1.09)
    same      = sample(1.0, 1.04, table=("A-Y", "default", "cell_fall", "fast"))
    elsewhere = sample(1.0, 1.03, table=("A-Y", "default", "cell_rise", "slow"))
    for order in ([beyond, same, elsewhere], [elsewhere, same, beyond]):
        found = verdict([stopped_with(*order)], WHOLE)
        assert [(arc, corner) for _, arc, corner, _ in found.left_out] == [("A-Y", "fast")]
        (_, pending), = found.pending
        assert pending.table[3] == "slow"


def test_only_arc_left_out_leaves_no_pending_figure():
    found = verdict([stopped_with(sample(1.0, 1.09), sample(1.0, 1.04))], WHOLE)
    assert found.pending == [] and len(found.left_out) == 1


def test_met_arc_leaves_nothing():
    result = arc_grid()
    result.status = MET
    assert verdict([result], WHOLE).pending == [] and verdict([result], WHOLE).left_out == []


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

def test_missing_simulated_point_fails():
    result = arc_grid()
    samples = sample_points(result)
    values = {p: plane(*p) for p in samples}
    with pytest.raises(RefineError, match="not simulated"):
        judge(result, samples, {TABLE: values}, QUARTER)


def test_round_without_tables_fails():
    with pytest.raises(RefineError, match="no simulated table"):
        refine_grids([arc_grid()], lambda number, requests: {key: {} for key in requests}, 6, QUARTER)
    with pytest.raises(RefineError, match="returned no tables"):
        refine_grids([arc_grid()], lambda number, requests: {}, 6, QUARTER)


# ----------------------------------------------------------------------
# Committed grids
# ----------------------------------------------------------------------

def test_refined_grid_of_the_plan_keeps_every_shipped_point():
    shipped = (SLEWS, LOADS)
    grown = ((0.1, 0.2, 0.3, 0.7), (0.01, 0.02, 0.03))
    assert _refined("cell", "A-Y", shipped, {("cell", "A-Y"): grown}) == grown
    assert _refined("cell", "B-Y", shipped, {("cell", "A-Y"): grown}) == shipped
    with pytest.raises(PlanError, match="lack shipped points"):
        _refined("cell", "A-Y", shipped, {("cell", "A-Y"): ((0.1, 0.7), LOADS)})


def test_store_keeps_grids_of_arcs_not_refined(tmp_path):
    path = tmp_path / "sheet.toml"
    first = [ArcGrid("a", "A-Y", SLEWS, LOADS, 250), ArcGrid("b", "A-X", SLEWS, LOADS, 250)]
    path.write_text("[library]\n\n")
    store_grids(path, first, "first", verdict([], WHOLE), {"fast": 0.125})
    again = stopped_with(sample(1.0, 1.06))
    again.cell, again.slews = "a", (0.1, 0.2, 0.3, 0.7)
    store_grids(path, [again], "second", verdict([again], WHOLE))
    text = path.read_text()
    data = tomllib.loads(text)
    grids = {(g["cell"], g["arc"]): g for g in data["grid"]}
    assert grids[("a", "A-Y")]["run"] == "second" and grids[("b", "A-X")]["run"] == "first"
    # a run without rates of its own keeps those of the run that had them
    assert data["rates"] == {"fast": 0.125} and "rates of run first" not in text
    assert "per transient of run first" in text
    assert grids[("a", "A-Y")]["slews"] == [0.1, 0.2, 0.3, 0.7]
    assert grids[("a", "A-Y")]["left_out"] == [{"corner": "fast", "error": "+6.00 % (+60.00 ps)"}]
    assert grids[("b", "A-X")]["slews"] == list(SLEWS) and grids[("b", "A-X")]["status"] == OPEN
    assert set(grid_blocks(text)) == {("a", "A-Y"), ("b", "A-X")}


def test_committed_limits_stand_on_the_pending_list():
    library = tomllib.loads(config.SHEET.read_text())
    rows = (config.ROOT / "signoff" / "pending").read_text()
    stopped = [g for g in library["grid"] if g["status"] in (ROUND_LIMIT, POINT_LIMIT)]
    # the whole bound is four quarter bounds in both of its terms
    within = [g for g in stopped if g["worst"] <= 4]
    if within:
        budget = next(line for line in rows.splitlines() if line.startswith("plinth:grid-budget"))
        for grid in within:
            assert f"{grid['cell']} {grid['arc']}" in budget
    else:
        assert "plinth:grid-budget" not in rows
    for grid in library["grid"]:
        assert grid["status"] in (MET, ROUND_LIMIT, POINT_LIMIT)
        assert bool(grid.get("left_out")) == (grid["worst"] > 4)


def test_left_out_arc_reaches_the_library_description(tmp_path):
    text = config.SHEET.read_text().split("# Grids written by plinth refine")[0]
    text += ('[[grid]]\ncell = "sg13g2_inv_1"\narc = "A-Y"\nslews = [0.1, 0.2]\nloads = [0.01, 0.02]\n'
             'status = "round limit"\nworst = 4.2\n'
             'left_out = [{ corner = "fast_1p65V_m40C", error = "+5.25 % (+2.10 ps)" }]\n')
    path = tmp_path / "sheet.toml"
    path.write_text(text)
    library = config.load(path)
    assert library.left_out == {("sg13g2_inv_1", "fast_1p65V_m40C"): {
        "A-Y": "grid misses the unseen-point bound by +5.25 % (+2.10 ps) after refinement"}}


@pytest.mark.parametrize("slews, refused", [([0.1], True), ([0.1, 0.2], False)])
def test_grid_check_refuses_a_one_point_axis(tmp_path, slews, refused):
    text = config.SHEET.read_text().split("# Grids written by plinth refine")[0]
    text += f'[[grid]]\ncell = "sg13g2_inv_1"\narc = "A-Y"\nslews = {slews}\nloads = [0.01, 0.02]\n'
    path = tmp_path / "sheet.toml"
    path.write_text(text)
    if refused:
        with pytest.raises(config.ConfigError, match="slews must increase"):
            config.load(path)
    else:
        assert config.load(path).grids[("sg13g2_inv_1", "A-Y")] == (tuple(slews), (0.01, 0.02))


@pytest.mark.parametrize("rates, message", [('nokit_corner = 0.1', "unknown corner"),
                                            ('fast_1p65V_m40C = 0', "not a positive number"),
                                            ('fast_1p65V_m40C = "fast"', "not a positive number")])
def test_rates_name_a_corner_and_hold_seconds(tmp_path, rates, message):
    text = config.SHEET.read_text().split("# Grids written by plinth refine")[0]
    path = tmp_path / "sheet.toml"
    path.write_text(text + f"[rates]\n{rates}\n")
    with pytest.raises(config.ConfigError, match=message):
        config.load(path)
    path.write_text(text + "[rates]\nfast_1p65V_m40C = 0.081\n")
    assert config.load(path).rates == {"fast_1p65V_m40C": 0.081}


# ----------------------------------------------------------------------
# A finished run's stored grids
# ----------------------------------------------------------------------

def stored(tmp_path, entries):
    path = tmp_path / "grids.json"
    path.write_text(json.dumps(entries))
    return path


def entry(cell="cell", arc="A-Y", misses=()):
    return {"cell": cell, "arc": arc, "status": ROUND_LIMIT, "slews": [0.1, 0.2, 0.7], "loads": list(LOADS),
            "worst": [3.0, 2.0], "added": [], "dropped": 0,
            "misses": [dict(vars(m), error_pct=m.error_pct, error_ps=m.error_ps) for m in misses]}


def test_stored_grids_give_the_same_verdict(tmp_path):
    miss = sample(1.0, 1.09)
    (loaded,) = load_grids(stored(tmp_path, [entry(misses=[miss])]), {("cell", "A-Y"): arc_grid(limit=250)})
    assert loaded.limit == 250 and loaded.slews == (0.1, 0.2, 0.7)
    assert loaded.misses == [miss]
    (_, arc, corner, worst), = verdict([loaded], WHOLE).left_out
    assert (arc, corner, worst.table_value) == ("A-Y", "fast", 1.09)


@pytest.mark.parametrize("entries, message", [
    (None, "no grids"),
    ([], "no entry for cell A-Y"),
    ([{"cell": "cell", "arc": "A-Y"}], "garbled"),
    ([{"cell": "other", "arc": "A-X"}], "not an arc")])
def test_missing_or_garbled_stored_grids_fail(tmp_path, entries, message):
    path = tmp_path / "grids.json" if entries is None else stored(tmp_path, entries)
    with pytest.raises(RefineError, match=message):
        load_grids(path, {("cell", "A-Y"): arc_grid()})


@pytest.mark.parametrize("entries, message", [
    ('[[grid]]\ncell = "sg13g2_inv_1"\nslews = [0.1, 0.2]\nloads = [0.01, 0.02]\n', "no arc"),
    ('[[grid]]\ncell = "sg13g2_inv_1"\npin = "Y"\nslews = [0.1, 0.2]\nloads = [0.01, 0.02]\n', "unknown keys pin"),
    ('[[grid]]\ncell = "sg13g2_inv_1"\narc = "A-Y"\nslews = [0.1, 0.2]\nloads = [0.01, 0.02]\n' * 2, "listed twice")])
def test_grid_without_one_arc_is_refused(tmp_path, entries, message):
    text = config.SHEET.read_text().split("# Grids written by plinth refine")[0]
    path = tmp_path / "sheet.toml"
    path.write_text(text + entries)
    with pytest.raises(config.ConfigError, match=message):
        config.load(path)


@pytest.mark.parametrize("fallback, message", [
    ('cells = ["sg13g2_inv_1"]\ncorners = ["typ_1p20V_25C"]\n', None),
    ('cells = ["sg13g2_a221oi_1"]\ncorners = ["typ_1p20V_25C"]\n', "cells must be some of the set's"),
    ('cells = ["sg13g2_inv_1"]\ncorners = []\n', "corners must be some of the set's"),
    ('cells = ["sg13g2_inv_1"]\ncorners = ["typ_1p20V_25C"]\nreason = "x"\n', "unknown keys reason")])
def test_fallback_of_a_set_takes_some_of_its_cells_and_corners(tmp_path, fallback, message):
    text = config.SHEET.read_text().split("# Grids written by plinth refine")[0]
    path = tmp_path / "sheet.toml"
    path.write_text(text + '[set.case]\ncells = ["sg13g2_inv_1"]\ncorners = ["typ_1p20V_25C", "typ_1p50V_25C"]\n'
                    + "[set.case.fallback]\n" + fallback)
    if message is None:
        assert config.load(path).set("case")["fallback"]["cells"] == ["sg13g2_inv_1"]
    else:
        with pytest.raises(config.ConfigError, match=message):
            config.load(path)


# ----------------------------------------------------------------------
# Corners of each arc
# ----------------------------------------------------------------------
# A disable arc's release bends at a slew that moves with the corner, so
# its grid is judged at every corner of the set, and the other arcs at
# the refinement corners.

def sheet_with(tmp_path, monkeypatch, every):
    text = config.SHEET.read_text()
    text = text.replace("disable_every_corner = true", f"disable_every_corner = {every}")
    assert f"disable_every_corner = {every}" in text
    path = tmp_path / "sheet.toml"
    path.write_text(text)
    load = config.load
    monkeypatch.setattr(config, "load", lambda where=path: load(where))
    return path


def arc_corner_names(setting):
    return {arc: [c.name for c in corners] for (_, arc), corners in setting["arc_corners"].items()}


@pytest.mark.parametrize("every", ["true", "false"])
def test_disable_arc_takes_every_corner_of_the_set(tmp_path, monkeypatch, every):
    sheet_with(tmp_path, monkeypatch, every)
    library = config.load()
    setting = setting_up("ci", None, None, ["sg13g2_ebufn_2"])
    names = arc_corner_names(setting)
    refinement = list(library.refine["corners"])
    assert names["TE_B-Z-enable"] == refinement and names["A-Z"] == refinement
    expected = list(library.set("ci")["corners"]) if every == "true" else refinement
    assert names["TE_B-Z-disable"] == expected and len(library.set("ci")["corners"]) == 10


def test_named_corners_serve_every_arc(tmp_path, monkeypatch):
    sheet_with(tmp_path, monkeypatch, "true")
    setting = setting_up("ci", ["typ_1p20V_25C"], None, ["sg13g2_ebufn_2"])
    assert set(map(tuple, arc_corner_names(setting).values())) == {("typ_1p20V_25C",)}


def test_every_corner_setting_must_be_true_or_false(tmp_path, monkeypatch):
    path = sheet_with(tmp_path, monkeypatch, '"yes"')
    with pytest.raises(config.ConfigError, match="disable_every_corner"):
        config.load(path)


def test_simulator_runs_each_arc_at_its_own_corners(tmp_path, monkeypatch):
    from plinth import run
    from plinth.characterise.jobs import thresholds
    sheet_with(tmp_path, monkeypatch, "true")
    setting = setting_up("ci", None, None, ["sg13g2_ebufn_2"], ["TE_B-Z-enable", "TE_B-Z-disable"])
    seen = []

    class Stop(Exception):
        pass

    def capture(jobs, folder, workers=None):
        seen.extend(job.name for job in jobs)
        raise Stop

    monkeypatch.setattr(run, "run_jobs", capture)
    simulate = refining.simulator(setting["plans"], setting["arc_corners"], thresholds(setting["base"]), "test", 1, 0.1)
    requests = {key: {(grid.slews[0], grid.loads[0])} for key, grid in setting["grids"].items()}
    with pytest.raises(Stop):
        simulate(1, requests)
    corners = {}
    for name in seen:
        tag, corner = name.split("/lattice-0/")[0], name.split("/lattice-0/")[1].split("/")[0]
        corners.setdefault(tag.split("/")[1], set()).add(corner)
    assert corners["TE_B-Z-disable"] == set(config.load().set("ci")["corners"])
    assert corners["TE_B-Z-enable"] == set(config.load().refine["corners"])


def test_report_names_the_disable_corners(tmp_path, monkeypatch):
    sheet_with(tmp_path, monkeypatch, "true")
    setting = setting_up("ci", None, None, ["sg13g2_ebufn_2"], ["TE_B-Z-disable"])
    result = dict(run="test", corners=setting["corners"], disable_corners=setting["disable_corners"],
                  shipped=setting["shipped"], grids=list(setting["grids"].values()), found=verdict([], WHOLE),
                  not_built={}, bound=QUARTER, whole=WHOLE, rounds=6)
    report(tmp_path / "refine.md", result)
    text = (tmp_path / "refine.md").read_text()
    assert "A three-state disable arc was judged at every corner of the set, the 10 corners" in text
    result["disable_corners"] = setting["corners"]
    report(tmp_path / "refine.md", result)
    assert "every corner of the set" not in (tmp_path / "refine.md").read_text()
