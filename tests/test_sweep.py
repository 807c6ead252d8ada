# ----------------------------------------------------------------------
# test_sweep.py
# Fine load sweep: steps, roughness, lookup along a row
# ----------------------------------------------------------------------

import pytest

from plinth.characterise.refine import Bound
from plinth.studies.sweep import SweepError, grid_error, load_steps, report, roughness

LOADS = load_steps("0.001:0.005:0.0005")


def test_load_steps_hold_both_ends():
    assert LOADS == pytest.approx([0.001 + 0.0005 * k for k in range(9)])


@pytest.mark.parametrize("text", ["0.001:0.005", "a:b:c", "0.005:0.001:0.001", "0.001:0.005:0"])
def test_garbled_load_steps_fail(text):
    with pytest.raises(SweepError):
        load_steps(text)


def test_smooth_row_has_no_roughness_and_a_bump_shows():
    row = [0.01 + 3.0 * c - 40.0 * c * c for c in LOADS]
    assert roughness(LOADS, row) < 1e-12
    bumped = list(row)
    bumped[4] += 0.5e-3
    # the fit spreads a bump of 0.5 ps; most of it stays at its point
    assert 0.25e-3 < roughness(LOADS, bumped) < 0.5e-3


def test_short_row_fails():
    with pytest.raises(SweepError, match="too short"):
        roughness(LOADS[:6], [0.0] * 6)


def test_lookup_error_along_a_row_by_hand():
    # grid loads 0.001, 0.003, 0.005 on the parabola 1000 c^2 (ns): halfway between
    # 0.001 and 0.003 lookup gives 0.005 against 0.004, so +1 ps
    grid = ((0.1, 0.2), (0.001, 0.003, 0.005))
    row = [1000 * c * c for c in LOADS]
    errors = grid_error(grid, (0.1,), LOADS, row, 0)
    assert errors[2] == pytest.approx(1e-3)
    assert errors[0] == pytest.approx(0.0, abs=1e-15) and errors[4] == pytest.approx(0.0, abs=1e-15)


def test_lookup_error_needs_the_grid_slew_and_loads():
    grid = ((0.1, 0.2), (0.001, 0.003, 0.005))
    with pytest.raises(SweepError, match="not on the grid"):
        grid_error(grid, (0.15,), LOADS, [0.0] * len(LOADS), 0)
    with pytest.raises(SweepError, match="does not hold"):
        grid_error(((0.1, 0.2), (0.001, 0.0031, 0.005)), (0.1,), LOADS, [0.0] * len(LOADS), 0)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_report_reads_zero_crossing_and_bound_shares(tmp_path):
    # a row from -2 to +2 ps through zero, looked up on loads 0.001, 0.003, 0.005,
    # and the parabola above whose +1 ps miss is twice the 0.5 ps floor
    grid = ((0.1, 0.2), (0.001, 0.003, 0.005))
    straight = [1e-3 * (c - 0.003) / 0.001 for c in LOADS]
    bent = [1000 * c * c for c in LOADS]
    rows = {("A", "cell_fall"): [straight], ("B", "cell_fall"): [bent]}
    path = tmp_path / "sweep.md"
    report(path, "cell", "A", "corner", ("cell_fall",), "run-1", grid, (0.1,), LOADS, rows,
           Bound(1.25, 0.5), Bound(5.0, 2.0))
    text = path.read_text()
    assert "| A | cell_fall | 0.1 | -2.00 | 2.00 | 0.00 | +0.00 | 0.00 |" in text
    assert "| B | cell_fall | 0.1 | 1.00 | 25.00 |" in text and "| +1.00 | 2.00 |" in text
    assert "1 of the 2 rows pass through zero delay" in text
    assert "at most 2.00 times the quarter bound and 0.50 times the whole bound" in text
