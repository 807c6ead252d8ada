# ----------------------------------------------------------------------
# test_lookup.py
# Table lookup off the grid and past its ends
# ----------------------------------------------------------------------

import re

import pytest

from plinth.liberty.lookup import TableLookupError, bilinear, linear

# Unequal spacing on both axes; all entries differ
SLEWS  = (0.02, 0.15, 0.9)
LOADS  = (0.001, 0.004, 0.02, 0.08)
VALUES = ((0.011, 0.023, 0.071, 0.252),
          (0.035, 0.049, 0.102, 0.287),
          (0.143, 0.168, 0.231, 0.419))


def bilinear_formula(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    """Bilinear value from four surrounding entries; q10 is at (x1, y0)."""
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v


# ----------------------------------------------------------------------
# Bilinear
# ----------------------------------------------------------------------

# Each case: the four surrounding entries written out, then the point
CASES = {
    "off the grid in both axes":    ((0.02, 0.15, 0.004, 0.02, 0.023, 0.049, 0.071, 0.102), (0.09, 0.013)),
    "last interval of both axes":   ((0.15, 0.9, 0.02, 0.08, 0.102, 0.231, 0.287, 0.419), (0.7, 0.05)),
    "past the high ends":           ((0.15, 0.9, 0.02, 0.08, 0.102, 0.231, 0.287, 0.419), (1.4, 0.11)),
    "past the low ends":            ((0.02, 0.15, 0.001, 0.004, 0.011, 0.035, 0.023, 0.049), (0.005, 0.0004)),
    "past one low and one high end": ((0.02, 0.15, 0.02, 0.08, 0.071, 0.102, 0.252, 0.287), (0.01, 0.1)),
}


@pytest.mark.parametrize("entries, point", CASES.values(), ids=CASES.keys())
def test_bilinear_against_the_formula(entries, point):
    expected = bilinear_formula(*entries, *point)
    assert bilinear(SLEWS, LOADS, VALUES, *point).value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i, j", [(1, 2), (0, 0), (2, 3), (1, 0), (0, 3)])
def test_exact_grid_point(i, j):
    assert bilinear(SLEWS, LOADS, VALUES, SLEWS[i], LOADS[j]).value == pytest.approx(VALUES[i][j], rel=1e-12)


def test_grid_point_opens_the_interval_above():
    # axis[i] <= value < axis[i+1], as OpenSTA finds it
    lookup = bilinear(SLEWS, LOADS, VALUES, 0.15, 0.004)
    assert lookup.entries[0][0] == (1, 1)


def test_explain_lists_four_entries_with_weights_summing_to_one():
    lookup = bilinear(SLEWS, LOADS, VALUES, 0.09, 0.013)
    lines = lookup.explain().splitlines()
    rows = [re.match(r"([+-][\d.]+) x (\S+) at \[(\d)\]\[(\d)\]", line) for line in lines[:-1]]
    assert len(rows) == 4 and all(rows)
    assert {(int(r.group(3)), int(r.group(4))) for r in rows} == {(0, 1), (1, 1), (0, 2), (1, 2)}
    assert {float(r.group(2)) for r in rows} == {0.023, 0.049, 0.071, 0.102}
    assert sum(float(r.group(1)) for r in rows) == pytest.approx(1, abs=4e-6)
    assert sum(weight for _, _, weight in lookup.entries) == pytest.approx(1, rel=1e-12)
    assert lines[-1].startswith("= ")


# ----------------------------------------------------------------------
# Linear
# ----------------------------------------------------------------------

AXIS   = (0.001, 0.004, 0.02, 0.08)
SERIES = (0.013, 0.029, 0.094, 0.331)


@pytest.mark.parametrize("x, x0, x1, y0, y1", [
    (0.01,   0.004, 0.02,  0.029, 0.094),
    (0.05,   0.02,  0.08,  0.094, 0.331),
    (0.13,   0.02,  0.08,  0.094, 0.331),
    (0.0002, 0.001, 0.004, 0.013, 0.029),
    (0.004,  0.004, 0.02,  0.029, 0.094),
])
def test_linear(x, x0, x1, y0, y1):
    expected = y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    assert linear(AXIS, SERIES, x).value == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------

@pytest.mark.parametrize("slews", [(0.02, 0.15, 0.15), (0.02, 0.9, 0.15), (0.9, 0.15, 0.02)])
def test_non_increasing_axis_raises(slews):
    with pytest.raises(TableLookupError, match="not increasing"):
        bilinear(slews, LOADS, VALUES, 0.1, 0.01)
    with pytest.raises(TableLookupError, match="not increasing"):
        bilinear(LOADS, slews, [row[:3] for row in VALUES] + [VALUES[0][:3]], 0.01, 0.1)
    with pytest.raises(TableLookupError, match="not increasing"):
        linear(slews, SERIES[:3], 0.1)


@pytest.mark.parametrize("values", [VALUES[:2], [row[:3] for row in VALUES], VALUES + (VALUES[0],),
                                    (VALUES[0], VALUES[1][:3], VALUES[2])])
def test_shape_not_matching_axes_raises(values):
    with pytest.raises(TableLookupError, match="shape"):
        bilinear(SLEWS, LOADS, values, 0.1, 0.01)


def test_linear_shape_and_short_axis_raise():
    with pytest.raises(TableLookupError, match="shape"):
        linear(AXIS, SERIES[:3], 0.01)
    with pytest.raises(TableLookupError, match="two points"):
        linear((0.01,), (0.5,), 0.01)
