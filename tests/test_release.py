# ----------------------------------------------------------------------
# test_release.py
# Disable release measure and its study
# ----------------------------------------------------------------------

import dataclasses

import pytest

from plinth import config, kit
from plinth.characterise import jobs
from plinth.characterise.decks import first_window, ramp
from plinth.characterise.plan import DISABLE, plan_cell
from plinth.liberty.reader import read_template
from plinth.run import run_jobs
from plinth.studies import release

CELL   = "sg13g2_ebufn_2"
CORNER = "typ_1p20V_25C"
SLEW   = 0.0966                # ns
SHARES = (0.2, 0.8)

# ----------------------------------------------------------------------
# The window, on a switch whose release comes a known delay late
# ----------------------------------------------------------------------
# The deck's window closes at t_check, 0.999 of the window after the
# ramp's end, and the transient stops at the window's end. TE_B crosses
# mid-rail half a ramp after the edge, so a release may come at most
# half a ramp and 0.999 of the window after that crossing.

def window_after_crossing():
    full = ramp(SLEW * 1e-9, SHARES)
    return full / 2 + 0.999 * first_window(SLEW * 1e-9, SHARES), full / 2 + first_window(SLEW * 1e-9, SHARES)


def run_switch(tmp_path, delay):
    netlist = tmp_path / "release_switch.spice"
    text = (config.ROOT / "tests" / "cases" / "release_switch.spice").read_text()
    netlist.write_text(text.replace("TD=DELAY", f"TD={delay:.6e}"))
    library = config.load()
    template = read_template(kit.shipped_liberty(CORNER))
    pin_plan = next(p for p in plan_cell(template.cell(CELL)).pins if p.kind == DISABLE)
    pin_plan = dataclasses.replace(pin_plan, slews=(SLEW,), loads=(0.001,))
    ports, _ = kit.subckt(CELL)
    (job,) = jobs.pin_jobs(CELL, ports, pin_plan, library.corner(CORNER), SHARES, "release",
                           netlist=str(netlist), release=library.release)
    (result,) = run_jobs([job], tmp_path / "runs", workers=1)
    return result


def test_release_just_inside_the_window_passes(tmp_path):
    inside, _ = window_after_crossing()
    delay = inside - 20e-12
    result = run_switch(tmp_path, delay)
    assert result.ok, result.failures
    for point in result.values.values():
        # the switch opens within a step of the delayed crossing
        assert point["delay"] == pytest.approx(delay, abs=2e-12)


def test_release_between_check_and_stop_fails(tmp_path):
    inside, stop = window_after_crossing()
    result = run_switch(tmp_path, (inside + stop) / 2)
    assert not result.ok
    assert any("back at" in failure for failure in result.failures), result.failures


def test_current_that_stays_above_fails(tmp_path):
    _, stop = window_after_crossing()
    result = run_switch(tmp_path, stop + 50e-12)
    assert not result.ok
    assert any("delay: measure failed" in failure for failure in result.failures), result.failures


# ----------------------------------------------------------------------
# Study: errors, scores and choice
# ----------------------------------------------------------------------

KIT = {"cell_rise": [(0.100, 0.0), (0.200, 0.0)], "cell_fall": [(0.050, 0.0), (0.040, 0.0)]}


def test_errors_by_hand():
    found = release.errors({"cell_rise": [0.110, 0.190], "cell_fall": [0.050, 0.042]}, KIT)
    assert found["cell_rise"] == pytest.approx([0.10, -0.05])
    assert found["cell_fall"] == pytest.approx([0.0, 0.05])


def test_score_by_hand():
    entry = release.score({"cell_rise": [0.10, -0.05], "cell_fall": [0.0, 0.05]})
    assert entry["rms"] == pytest.approx((0.0150 / 4) ** 0.5)
    assert entry["median"] == pytest.approx(0.05)
    assert entry["worst"] == pytest.approx(0.10)
    assert entry["ranges"]["cell_rise"] == pytest.approx((-0.05, 0.10))


@pytest.mark.parametrize("first, second", [(0.10, -0.12), (-0.12, 0.10)])
def test_worst_keeps_its_sign_in_both_orders(first, second):
    entry = release.score({"cell_rise": [first, second], "cell_fall": [0.0]})
    assert entry["worst"] == pytest.approx(-0.12)


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_choice_is_the_least_rms_in_both_orders(order):
    scores = {0.1: {"rms": 0.09}, 0.2: {"rms": 0.30}}
    assert release.choose({share: scores[share] for share in order}) == 0.1


def test_errors_of_unequal_rows_fail():
    with pytest.raises(release.StudyError, match="2 of the kit"):
        release.errors({"cell_rise": [0.1], "cell_fall": [0.05, 0.04]}, KIT)


def test_kit_rows_without_a_table_fail(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text('library (k) { cell (sg13g2_ebufn_2) { pin (Z) { timing () { related_pin : "TE_B"; '
                    'timing_type : three_state_disable; cell_rise (t) { index_1 ("0.1, 0.2"); '
                    'index_2 ("0.01"); values ("0.1", "0.2"); } } } } }\n')
    with pytest.raises(release.StudyError, match="no cell_fall"):
        release.kit_rows(path, CELL)


def test_kit_rows_of_the_kit():
    slews, rows = release.kit_rows(kit.shipped_liberty(CORNER), CELL)
    assert slews == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    # typ_1p20V_25C, the kit's cell_rise and cell_fall at 0.0186 ns
    assert rows["cell_rise"][0][0] == pytest.approx(0.0460745)
    assert rows["cell_fall"][0][0] == pytest.approx(0.0275658)
