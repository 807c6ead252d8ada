# ----------------------------------------------------------------------
# test_edge.py
# Input edge: shape, scaling, decks, records
# ----------------------------------------------------------------------

import re
import tomllib

import pytest

from plinth import config, kit
from plinth.characterise.decks import render_arc, render_tristate
from plinth.characterise.edge import STRAIGHT, Edge, EdgeError, check_shape
from plinth.characterise.plan import DISABLE, plan_cell
from plinth.config import ROOT, ConfigError
from plinth.liberty.reader import read_template
from plinth.studies.driver import SHARES, DriverError, normalised, shape_of

from test_hand_calculation import CELL, CORNER, NETLIST, PORTS, pin_plan

LIBRARY = config.load()
SHAPE   = LIBRARY.edge

# A bent edge whose thresholds fall inside segments, worked by hand:
# 20 % at 0.5 + 0.5 * 0.1 / 0.4 = 0.625, 80 % at 2 + 0.2 / 0.3 = 2.6667
BENT = ((0, 0), (0.5, 0.1), (1, 0.5), (2, 0.6), (3, 0.9), (5, 1))


# ----------------------------------------------------------------------
# Scaling
# ----------------------------------------------------------------------

def test_straight_ramp_spans_the_slew_over_sixty_percent():
    edge = Edge(0.2, 0.8)
    assert edge.unit(0.3e-9) == pytest.approx(0.5e-9)
    assert edge.span(0.3e-9) == pytest.approx(0.5e-9)
    assert edge.middle(0.3e-9) == pytest.approx(0.25e-9)
    assert list(edge) == [0.2, 0.8]


def test_bent_edge_scaled_by_hand():
    edge = Edge(0.2, 0.8, BENT)
    assert edge.crossing(0.2) == pytest.approx(0.625)
    assert edge.crossing(0.8) == pytest.approx(2 + 0.2 / 0.3)
    unit = 0.3e-9 / (2 + 0.2 / 0.3 - 0.625)
    assert edge.unit(0.3e-9) == pytest.approx(unit)
    assert edge.span(0.3e-9) == pytest.approx(5 * unit)
    assert edge.middle(0.3e-9) == pytest.approx(1 * unit)
    levels = edge.levels(1e-9, 0.3e-9, 1.2, 0.0)
    assert levels[0] == (1e-9, 1.2) and levels[-1] == pytest.approx((1e-9 + 5 * unit, 0.0))
    assert levels[3] == pytest.approx((1e-9 + 2 * unit, 1.2 * 0.4))


def test_library_edge_takes_the_slew_between_its_thresholds():
    edge = Edge(0.2, 0.8, SHAPE)
    offsets = dict((share, offset) for offset, share in edge.offsets(0.3e-9))
    assert offsets[0.8] - offsets[0.2] == pytest.approx(0.3e-9, rel=1e-9)
    assert offsets[0.0] == 0.0
    # a cell's edge has tails, so it spans longer than a straight ramp of the same slew
    assert edge.span(0.3e-9) > 1.5 * Edge(0.2, 0.8).span(0.3e-9)


def test_added_share_lies_on_the_edge_and_is_not_repeated():
    straight = Edge(0.2, 0.8)
    found = straight.offsets(0.6e-9, shares=(0.5,))
    assert [share for _, share in found] == [0, 0.5, 1]
    assert [offset for offset, _ in found] == pytest.approx([0, 0.5e-9, 1e-9])
    library = Edge(0.2, 0.8, SHAPE)
    assert len(library.offsets(0.3e-9, shares=(0.5,))) == len(SHAPE)


def test_flat_step_is_crossed_at_its_first_point():
    edge = Edge(0.2, 0.8, ((0, 0), (1, 0.5), (2, 0.5), (3, 1)))
    assert edge.crossing(0.5) == 1


# ----------------------------------------------------------------------
# Garbled shapes and thresholds
# ----------------------------------------------------------------------

@pytest.mark.parametrize("shape, message", [
    (((0, 0),), "at least two points"),
    (((0, 0.1), (1, 1)), "from share 0 to share 1"),
    (((0, 0), (1, 0.99)), "from share 0 to share 1"),
    (((0, 0), (1, 0.5), (1, 1)), "times must rise"),
    (((0, 0), (1, 0.6), (2, 0.5), (3, 1)), "shares must not fall"),
    ((("a", 0), (1, 1)), "pairs of numbers"),
    ((0, 1), "pairs of numbers"),
])
def test_garbled_shape_fails(shape, message):
    with pytest.raises(EdgeError, match=message):
        check_shape(shape)


@pytest.mark.parametrize("lower, upper", [(0.5, 0.8), (0.2, 0.5), (0.8, 0.2), (0, 0.8), (0.2, 1)])
def test_thresholds_not_either_side_of_the_middle_fail(lower, upper):
    with pytest.raises(EdgeError, match="either side"):
        Edge(lower, upper)


def test_library_without_an_edge_fails(tmp_path):
    text = (ROOT / "sheets" / "sg13g2.toml").read_text()
    start = text.index("[edge]")
    end = text.index("\n\n", start)
    cases = {
        "no [edge] table": text[:start] + text[end:],
        "no run": text[:start] + "[edge]\nshape = [[0, 0], [1, 1]]" + text[end:],
        "share 0 to share 1": text[:start] + '[edge]\nrun = "x"\nshape = [[0, 0], [1, 0.5]]' + text[end:],
        "unknown keys": text[:start] + '[edge]\nrun = "x"\nshape = [[0, 0], [1, 1]]\nslew = 1' + text[end:],
    }
    for message, body in cases.items():
        path = tmp_path / "sheet.toml"
        path.write_text(body)
        with pytest.raises(ConfigError, match=re.escape(message)):
            config.load(path)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def pwl_points(deck, pin):
    """(time, level) pairs of each alter of a pin's source."""
    found = []
    for line in re.findall(rf"alter @V{pin}\[pwl\] = \[ (.*) \]", deck):
        numbers = [float(value) for value in line.split()]
        found.append(list(zip(numbers[0::2], numbers[1::2])))
    return found


def crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v1 != v0:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


def test_arc_deck_drives_the_library_edge_at_its_slew():
    deck = render_arc(CELL, PORTS, pin_plan(0.3), CORNER, Edge(0.2, 0.8, SHAPE), "hand", netlist=str(NETLIST))
    rise, fall = pwl_points(deck, "A")[:2]
    assert len(rise) == len(SHAPE) + 1 and rise[0] == (0, 0) and rise[1] == (2e-11, 0)
    assert crossing(rise, 0.96) - crossing(rise, 0.24) == pytest.approx(0.3e-9, rel=1e-4)
    assert crossing(fall, 0.24) - crossing(fall, 0.96) == pytest.approx(0.3e-9, rel=1e-4)
    assert rise[-1][1] == 1.2 and fall[-1][1] == 0
    span = Edge(0.2, 0.8, SHAPE).span(0.3e-9)
    assert f"let t_edge_end = t_edge + {span:.6g}" in deck


def test_disable_deck_drives_the_library_edge():
    template = read_template(kit.shipped_liberty("typ_1p20V_25C"))
    plan = plan_cell(template.cell("sg13g2_ebufn_2"))
    pin_plan_disable = next(p for p in plan.pins if p.kind == DISABLE)
    ports, _ = kit.subckt("sg13g2_ebufn_2")
    corner = LIBRARY.corner("typ_1p20V_25C")
    deck = render_tristate("sg13g2_ebufn_2", ports, pin_plan_disable, corner, Edge(0.2, 0.8, SHAPE), "test",
                           release=0.1)
    edges = pwl_points(deck, "TE_B")
    assert len(edges) == 2 * len(pin_plan_disable.slews)
    slew = pin_plan_disable.slews[0] * 1e-9
    first = edges[0]
    low, high = sorted((crossing(first, 0.24), crossing(first, 0.96)))
    assert high - low == pytest.approx(slew, rel=1e-4)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def test_every_signoff_configuration_holds_the_library_edge():
    configurations = [p for p in sorted((ROOT / "signoff").glob("sg13g2*.toml")) if "limits" not in p.name]
    assert len(configurations) == 5
    for path in configurations:
        waveform = tomllib.loads(path.read_text())["models"]["waveform"]
        assert check_shape(waveform) == SHAPE, path.name


def test_library_edge_is_the_driver_study_report():
    report = (ROOT / "reports" / "driver.md").read_text()
    lines = report.split("```")[1].strip().splitlines()
    written = tomllib.loads("\n".join(lines))
    assert written["run"] == LIBRARY.edge_run
    assert check_shape(written["shape"]) == SHAPE
    assert f"run {LIBRARY.edge_run}" in report


def test_library_edge_is_not_a_straight_ramp():
    assert SHAPE != STRAIGHT and len(SHAPE) > 2


# ----------------------------------------------------------------------
# Driver study
# ----------------------------------------------------------------------

RAMP = [(share - 0.5) / 0.6 for share in SHARES]


def test_normalised_straight_ramp_is_the_ramp():
    times = [2e-9 + 0.6e-9 * share for share in SHARES]          # 1 ns rail to rail, 0.6 ns 20 to 80
    assert normalised(times, SHARES, (0.2, 0.8)) == pytest.approx(RAMP)


def test_normalised_needs_its_thresholds_and_rising_times():
    with pytest.raises(DriverError, match="no crossing of 0.2"):
        normalised([1, 2, 3], (0.1, 0.5, 0.8), (0.2, 0.8))
    times = [float(index) for index in range(len(SHARES))]
    times[3], times[4] = times[4], times[3]
    with pytest.raises(DriverError, match="rising time"):
        normalised(times, SHARES, (0.2, 0.8))


def test_shape_is_the_mean_of_both_edges_in_either_order():
    slow_tail = [time * (1.5 if time > 0 else 1) for time in RAMP]
    one, other = shape_of(RAMP, slow_tail), shape_of(slow_tail, RAMP)
    assert one == other
    assert one[0] == (0.0, 0.0) and one[-1][1] == 1.0
    assert one[-1][0] == pytest.approx(round((RAMP[-1] * 1.25) - RAMP[0], 4))


def test_shape_needs_a_time_at_every_share():
    with pytest.raises(DriverError, match="every share"):
        shape_of(RAMP[:-1], RAMP)
