# ----------------------------------------------------------------------
# test_sweep.py
# Fine load sweep: steps, roughness, lookup along a row
# ----------------------------------------------------------------------

import pytest

from plinth.characterise.refine import Bound
from plinth.studies.sweep import SweepError, grid_error, load_steps, report, roughness, step_error, swept_loads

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
    for place in (2, 4, 6):
        bumped = list(row)
        bumped[place] += 0.5e-3
        # the bumped point lies its whole bump from the parabola through its neighbours
        assert roughness(LOADS, bumped) == pytest.approx(0.5e-3, rel=1e-6)


def test_strong_smooth_bend_stays_below_a_small_jitter():
    # a row that bends as 1/sqrt(load), as an enable delay does at light loads
    row = [0.02 / (c / 0.001) ** 0.5 for c in LOADS]
    assert roughness(LOADS, row) < 0.2e-3
    jittered = [v + (0.3e-3 if k % 2 else -0.3e-3) for k, v in enumerate(row)]
    assert roughness(LOADS, jittered) > 0.8e-3


def test_short_or_mismatched_row_fails():
    with pytest.raises(SweepError, match="too short"):
        roughness(LOADS[:4], [0.0] * 4)
    with pytest.raises(SweepError, match="values on"):
        roughness(LOADS, [0.0] * 5)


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


# ----------------------------------------------------------------------
# Step error
# ----------------------------------------------------------------------

def test_step_error_is_the_largest_change_of_each_row():
    rows  = {("A", "cell_fall"): [[0.010, 0.020, 0.030], [0.040, 0.050, 0.060]]}
    finer = {("A", "cell_fall"): [[0.0101, 0.0197, 0.030], [0.040, 0.050, 0.0604]]}
    found = step_error(rows, finer)
    assert found[(("A", "cell_fall"), 0)].change == pytest.approx(0.3e-3)
    assert found[(("A", "cell_fall"), 1)].change == pytest.approx(0.4e-3)
    # 0.1 ps floor below 40 ps: 0.1 ps at 10 ps is 1, 0.3 ps at 19.7 ps is 3
    assert found[(("A", "cell_fall"), 0)].share == pytest.approx(3.0)
    assert found[(("A", "cell_fall"), 0)].delay == pytest.approx(0.0197)
    # 0.25 % of 60.4 ps is 0.151 ps
    assert found[(("A", "cell_fall"), 1)].share == pytest.approx(0.4 / 0.151)


def test_step_error_of_a_transition_has_no_allowance_share():
    found = step_error({("A", "fall_transition"): [[0.010, 0.020]]}, {("A", "fall_transition"): [[0.0102, 0.020]]})
    assert found[(("A", "fall_transition"), 0)].change == pytest.approx(0.2e-3)
    assert found[(("A", "fall_transition"), 0)].share is None


@pytest.mark.parametrize("finer, message", [
    ({("B", "cell_fall"): [[0.0, 0.0, 0.0]]}, "not the same rows"),
    ({("A", "cell_fall"): [[0.0, 0.0]]}, "has 2 values")])
def test_other_finer_rows_fail(finer, message):
    with pytest.raises(SweepError, match=message):
        step_error({("A", "cell_fall"): [[0.0, 0.0, 0.0]]}, finer)


def test_report_gives_the_step_error(tmp_path):
    rows = {("A", "cell_fall"): [[1e-3 * (c - 0.003) / 0.001 for c in LOADS]]}
    finer = {("A", "cell_fall"): [[v + (0.2e-3 if k == 3 else 0.0) for k, v in enumerate(rows[("A", "cell_fall")][0])]]}
    path = tmp_path / "sweep.md"
    report(path, "cell", "A", "corner", ("cell_fall",), "run-1", ((0.1, 0.2), (0.001, 0.003, 0.005)), (0.1,), LOADS,
           rows, Bound(1.25, 0.5), Bound(5.0, 2.0), finer=finer, split=10)
    text = path.read_text()
    # the row passes through 0 ps at 0.003 pF, so the change at 0.0025 pF is held to the 0.1 ps floor
    assert "| +0.00 | 0.00 | 0.20 | 2.00 |" in text
    assert "Dividing the largest step by 10 moved the rows by at most 0.20 ps, 0.40 times" in text
    assert "the largest change was 2.00 times it, at a delay of -0.30 ps" in text


def test_study_deck_divides_the_step_and_a_plain_deck_is_unchanged():
    from plinth.characterise.decks import render_arc
    from plinth.characterise.plan import PinPlan, State
    from plinth.config import Corner

    corner = Corner(name="typ_1p20V_25C", models="mos_tt", vdd=1.2, temp=25.0)
    plan = PinPlan(output="Y", related="A", slews=(0.1, 0.5), loads=(0.001, 0.01),
                   states=[State(output="Y", related="A", side={}, sense="negative_unate")])
    plain = render_arc("case_inv", ["A", "Y", "VDD", "VSS"], plan, corner, (0.2, 0.8), "run")
    assert plain == render_arc("case_inv", ["A", "Y", "VDD", "VSS"], plan, corner, (0.2, 0.8), "run", split=1)
    assert "t_step / " not in plain
    study = render_arc("case_inv", ["A", "Y", "VDD", "VSS"], plan, corner, (0.2, 0.8), "run", split=10)
    assert study.count("let t_step     = t_step / 10") == study.count("tran $t_step") > 0


# ----------------------------------------------------------------------
# Swept loads
# ----------------------------------------------------------------------

def test_sweep_takes_the_grid_loads_that_enclose_it():
    grid = (0.001, 0.004, 0.01, 0.03)
    assert swept_loads((0.002, 0.003, 0.005), grid) == (0.001, 0.002, 0.003, 0.004, 0.005, 0.01)
    assert swept_loads((0.001, 0.004), grid) == (0.001, 0.004)
    # beyond the grid's ends there is nothing to take
    assert swept_loads((0.0005, 0.05), grid) == (0.0005, 0.001, 0.004, 0.01, 0.03, 0.05)


@pytest.mark.parametrize("split", [0, 1, -2])
def test_step_split_that_divides_nothing_fails_before_any_run(tmp_path, split):
    from plinth.studies.sweep import sweep
    with pytest.raises(SweepError, match=f"a step split of {split} divides nothing"):
        sweep("sg13g2_inv_1", "A", "typ_1p20V_25C", (0.174,), (0.001, 0.002), ("cell_fall",), "case",
              tmp_path / "run", split=split)
    assert not (tmp_path / "run").exists()
