# ----------------------------------------------------------------------
# test_disable_grid.py
# Disable delay between grid slews against a plain deck
# ----------------------------------------------------------------------
# The release of 1 to Z bends between grid slews at a slew that moves
# with the corner, so the committed grid is judged here between its
# points at typ_1p20V_25C. The bound is the whole one, 5 % or 2 ps,
# whichever is larger.

import pytest

from conftest import figures, looked_up, share, simulate
from plinth import config
from plinth.liberty.reader import TemplateError, parse_file, written_arcs

SAMPLE = config.ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"

EBUFN        = "sg13g2_ebufn_2"
TYPICAL_VDD  = 1.2
DISABLE_SLEW = 0.037          # ns, between grid slews
DISABLE_EDGE = 0.1e-9         # s, TE_B's edge starts in the plain deck
DISABLE      = ("TE_B", "Z", "three_state_disable", "")


@pytest.fixture(scope="module")
def sample():
    return written_arcs(parse_file(SAMPLE, TemplateError), SAMPLE, TemplateError)


# ----------------------------------------------------------------------
# 1 to Z at typ_1p20V_25C
# ----------------------------------------------------------------------
# The plain deck writes the currents out, and the release is found here,
# from TE_B's 50 % crossing to the current's fall to the release share of
# its value before the edge. 0 to Z is cell_rise and 1 to Z cell_fall.

def release_time(times, values, release):
    """Time at which the current's magnitude falls to the release share of its value at the edge."""
    start = next(k for k, t in enumerate(times) if t >= DISABLE_EDGE)
    level = release * abs(values[start])
    assert level > 0, "no current into the held output before the edge"
    for k in range(start, len(values) - 1):
        a, b = abs(values[k]), abs(values[k + 1])
        if a > level >= b:
            # a current that rises past the share again has not released
            assert all(abs(v) <= level for v in values[k + 1:]), "the current rose above the share again"
            return times[k] + (a - level) / (a - b) * (times[k + 1] - times[k])
    raise AssertionError("the current never fell to the share")


@pytest.fixture(scope="module")
def disable(tmp_path_factory):
    folder = tmp_path_factory.mktemp("disable")
    simulate(folder, "quiet_disable")
    rows = [[float(x) for x in line.split()] for line in (folder / "release.txt").read_text().splitlines()
            if line.strip()]
    assert rows and all(len(row) == 6 for row in rows), "release.txt is not six columns"
    times = [row[0] for row in rows]
    te_b = [row[1] for row in rows]
    crossing = next((times[k] + (TYPICAL_VDD / 2 - te_b[k]) / (te_b[k + 1] - te_b[k]) * (times[k + 1] - times[k])
                     for k in range(len(rows) - 1) if te_b[k] < TYPICAL_VDD / 2 <= te_b[k + 1]), None)
    assert crossing is not None, "TE_B never crossed 50 %"
    release = config.load().release
    low, high = [row[3] for row in rows], [row[5] for row in rows]
    return {"cell_rise": (release_time(times, low, release) - crossing) * 1e9,
            "cell_fall": (release_time(times, high, release) - crossing) * 1e9}


def disable_lookup(sample, table):
    # the disable table is flat in load, so its first index_2 serves
    assert table in sample.get(EBUFN, {}).get(DISABLE, {}), f"{EBUFN} {DISABLE} has no {table}"
    load = sample[EBUFN][DISABLE][table][1][0]
    return looked_up(sample, EBUFN, DISABLE, table, DISABLE_SLEW, load)


def test_disable_one_to_z_against_plain_deck(sample, disable):
    value = disable_lookup(sample, "cell_fall")
    assert share(value, disable["cell_fall"]) <= 1, figures(value, disable["cell_fall"])


def test_disable_plain_deck_catches_a_swapped_edge(sample, disable):
    assert share(disable["cell_rise"], disable["cell_fall"]) > 1
    value = disable_lookup(sample, "cell_rise")
    assert share(value, disable["cell_fall"]) > 1, figures(value, disable["cell_fall"])



# ----------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1e-4] * 4, [1e-4, 1e-6, 1e-4, 1e-4], [0.0] * 4],
                         ids=["never falls", "rises again", "no current"])
def test_release_that_is_not_found_fails(values):
    times = [DISABLE_EDGE + k * 1e-12 for k in range(len(values))]
    with pytest.raises(AssertionError):
        release_time(times, values, 0.1)
