# ----------------------------------------------------------------------
# test_refine.py
# Grid refinement: bound, flags, shipped points, shared grids
# ----------------------------------------------------------------------

import pytest

from plinth.characterise.plan import PlanError, _refined
from plinth.characterise.refine import (check_table, exceeds, flagged, grid_section, lattice, midpoints)

BOUND_PCT = 1.25
BOUND_PS  = 0.5
SLEWS     = (0.1, 0.3, 0.7)
LOADS     = (0.01, 0.03)


def lattice_rows(midpoint_error):
    """A plane on the lattice, with one midpoint off the plane by the given share."""
    slews = lattice(SLEWS, midpoints(SLEWS))
    loads = lattice(LOADS, midpoints(LOADS))
    rows = [[1.0 + 2.0 * s + 5.0 * c for c in loads] for s in slews]
    i, j = slews.index(0.2), loads.index(0.01)
    rows[i][j] *= 1 + midpoint_error
    return slews, loads, rows


# ----------------------------------------------------------------------
# The bound
# ----------------------------------------------------------------------

def test_larger_of_percent_and_picoseconds():
    # 1.25 % of 1 ns is 12.5 ps; 0.5 ps rules below 40 ps
    assert exceeds(1.0126, 1.0, BOUND_PCT, BOUND_PS)
    assert not exceeds(1.0124, 1.0, BOUND_PCT, BOUND_PS)
    assert exceeds(0.0206, 0.020, BOUND_PCT, BOUND_PS)
    assert not exceeds(0.0204, 0.020, BOUND_PCT, BOUND_PS)
    assert exceeds(0.9874, 1.0, BOUND_PCT, BOUND_PS)


@pytest.mark.parametrize("error, inserted", [(-0.0130, True), (-0.0120, False),
                                             (+0.0130, True), (+0.0120, False)])
def test_midpoint_just_past_the_quarter_bound_gains_a_point(error, inserted):
    slews, loads, rows = lattice_rows(error)
    misses, worst = check_table(SLEWS, LOADS, slews, loads, rows, BOUND_PCT, BOUND_PS)
    add_slews, add_loads = flagged(misses, SLEWS, LOADS)
    assert (add_slews == [0.2]) == inserted
    assert add_loads == []
    # the percentage bound rules at 1.45 ns
    assert worst == pytest.approx(abs(error) / (1 + error) / (BOUND_PCT / 100))
    assert (worst > 1) == inserted


def test_plane_has_no_miss():
    slews, loads, rows = lattice_rows(0.0)
    misses, worst = check_table(SLEWS, LOADS, slews, loads, rows, BOUND_PCT, BOUND_PS)
    assert misses == [] and worst == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------
# Which axis gains the point
# ----------------------------------------------------------------------

def test_flags_follow_the_grid_line_of_the_miss():
    on_slew_line   = (0.3, 0.02, 1.1, 1.0)       # load midpoint on a slew grid line
    on_load_line   = (0.5, 0.03, 1.1, 1.0)       # slew midpoint on a load grid line
    assert flagged([on_slew_line], SLEWS, LOADS) == ([], [0.02])
    assert flagged([on_load_line], SLEWS, LOADS) == ([0.5], [])


def test_centre_miss_flags_both_only_where_row_and_column_are_clean():
    centre = (0.5, 0.02, 1.1, 1.0)
    assert flagged([centre], SLEWS, LOADS) == ([0.5], [0.02])
    assert flagged([centre, (0.5, 0.03, 1.1, 1.0)], SLEWS, LOADS) == ([0.5], [])
    assert flagged([(0.5, 0.03, 1.1, 1.0), centre], SLEWS, LOADS) == ([0.5], [])


# ----------------------------------------------------------------------
# Axes and committed grids
# ----------------------------------------------------------------------

def test_midpoints_of_every_interval_or_beside_new_points():
    assert midpoints(SLEWS) == pytest.approx([0.2, 0.5])
    assert midpoints((0.1, 0.2, 0.3, 0.7), only_near=[0.2]) == pytest.approx([0.15, 0.25])
    assert midpoints((0.1, 0.2, 0.3), only_near=[]) == []


def test_refined_grid_keeps_every_shipped_point():
    shipped = (SLEWS, LOADS)
    grown = (lattice(SLEWS, [0.2]), lattice(LOADS, [0.02]))
    assert _refined("cell", "Y", shipped, {("cell", "Y"): grown}) == grown
    with pytest.raises(PlanError, match="lack shipped points"):
        _refined("cell", "Y", shipped, {("cell", "Y"): ((0.1, 0.7), LOADS)})


def test_grid_section_lists_only_changed_grids():
    shipped = {("a", "Y"): (SLEWS, LOADS), ("b", "Y"): (SLEWS, LOADS)}
    grids   = {("a", "Y"): (lattice(SLEWS, [0.2]), LOADS), ("b", "Y"): (SLEWS, LOADS)}
    text = grid_section(grids, "case", shipped)
    assert 'cell  = "a"' in text and 'cell  = "b"' not in text
    assert "slews = [0.1, 0.2, 0.3, 0.7]" in text


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_report_names_the_worst_miss_of_each_output(tmp_path):
    from plinth.characterise.refine import Miss, Round, report
    from plinth.config import Corner

    grids   = {("a", "Y"): (lattice(SLEWS, [0.2]), LOADS)}
    shipped = {("a", "Y"): (SLEWS, LOADS)}
    # near zero the percentage is large and the share of the bound small
    small   = Miss("a", "Y", "A default", "cell_rise", "slow", 0.2, 0.01, 0.0011, 0.0001, 2.0)
    large   = Miss("a", "Y", "A default", "cell_fall", "fast", 0.2, 0.03, 0.960, 1.000, 3.2)
    rounds  = [Round(1, grids, worst={("a", "Y"): 3.2}), Round(2, grids, worst={("a", "Y"): 3.2})]
    for order in ([small, large], [large, small]):
        rounds[1].misses = order
        path = tmp_path / "refine.md"
        report(path, "case", [Corner("fast", "mos_ff", 1.65, -40)], shipped, grids, rounds, {}, 1.25, 0.5)
        text = path.read_text()
        assert "| a | Y | 2 | 3.20 | -4.00 % (-40.00 ps) | A default, cell_fall, fast |" in text
        assert "The run made 2 rounds" in text
        assert "| a | Y | 3x2 | 4x2 | 0.2 | none | 3.20 | 3.20 |" in text
