# ----------------------------------------------------------------------
# test_tables.py
# Pointwise maximum and timing group assembly
# ----------------------------------------------------------------------

import pytest

from conftest import cell, points, timing
from plinth.characterise.plan import NEGATIVE, plan_cell
from plinth.characterise.tables import AssemblyError, assemble, pointwise_maximum

# ----------------------------------------------------------------------
# Pointwise maximum
# ----------------------------------------------------------------------

FIRST  = ("first",  [[0.10, 0.30, 0.25], [0.70, 0.40, 0.90]])
SECOND = ("second", [[0.20, 0.10, 0.35], [0.60, 0.50, 0.80]])
MAXIMUM = [[0.20, 0.30, 0.35], [0.70, 0.50, 0.90]]
WINNERS = [["second", "first", "second"], ["first", "second", "first"]]


@pytest.mark.parametrize("candidates", [[FIRST, SECOND], [SECOND, FIRST]])
def test_maximum_in_both_orders(candidates):
    values, winners = pointwise_maximum(candidates)
    assert values == MAXIMUM
    assert winners == WINNERS


def test_three_candidates_each_win_somewhere():
    third = ("third", [[0.05, 0.05, 0.40], [0.10, 0.10, 0.10]])
    values, winners = pointwise_maximum([FIRST, SECOND, third])
    assert values == [[0.20, 0.30, 0.40], [0.70, 0.50, 0.90]]
    assert winners == [["second", "first", "third"], ["first", "second", "first"]]


def test_tie_goes_to_the_first():
    same = [[0.10, 0.20, 0.30], [0.40, 0.50, 0.60]]
    for order in (["a", "b", "c"], ["c", "b", "a"]):
        values, winners = pointwise_maximum([(label, same) for label in order])
        assert values == same
        assert winners == [[order[0]] * 3] * 2


@pytest.mark.parametrize("rows", [
    [[0.1, 0.2, 0.3]],
    [[0.1, 0.2], [0.3, 0.4]],
    [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6], [0.7, 0.8, 0.9]],
    [[0.1, 0.2, 0.3], [0.4, 0.5]],
])
def test_unequal_shapes_raise(rows):
    with pytest.raises(AssemblyError, match="shape"):
        pointwise_maximum([FIRST, ("odd", rows)])
    with pytest.raises(AssemblyError, match="shape"):
        pointwise_maximum([("odd", rows), FIRST])


def test_no_candidate_raises():
    with pytest.raises(AssemblyError):
        pointwise_maximum([])


# ----------------------------------------------------------------------
# Assembly from a plan and a points record
# ----------------------------------------------------------------------
# Y = !(A | B&C): A sensitises in three states (B, C) = 00, 01, 10.

@pytest.fixture(scope="module")
def plan():
    template = cell("case_aoi", ["A", "B", "C"], "!(A | B&C)",
                    [timing("A", NEGATIVE), timing("A", NEGATIVE, when="!B&!C"),
                     timing("B", NEGATIVE), timing("C", NEGATIVE)])
    return plan_cell(template)


OFFSET = {"cell_rise": 0.0, "cell_fall": 0.01, "rise_transition": 0.02, "fall_transition": 0.03}


def rows(pin_plan, state, name):
    """State s is largest where (i + j) % 3 == s; the four tables differ by an offset."""
    return [[(0.9 + 0.05 * state if (i + j) % 3 == state else 0.1 * (state + 1)) + OFFSET[name] for j in range(3)]
            for i in range(2)]


def test_default_takes_maximum_and_when_its_state(plan):
    record = points(plan, rows, leave=("B", "C"), failed={"B-Y": ["p0_0_1_cr: not printed"]})
    tables = assemble(plan, record)
    default, when = tables.groups
    assert (default.timing.when, when.timing.when) == (None, "!B&!C")
    labels = ["!B&!C", "!B&C", "B&!C"]
    for name, edge in (("cell_rise", "fall"), ("cell_fall", "rise"),
                       ("rise_transition", "fall"), ("fall_transition", "rise")):
        assert default.tables[name] == [[0.9 + 0.05 * ((i + j) % 3) + OFFSET[name] for j in range(3)]
                                        for i in range(2)]
        assert default.winners[name] == [[f"{labels[(i + j) % 3]}, A {edge}" for j in range(3)]
                                         for i in range(2)]
        assert when.tables[name] == rows(None, 0, name)
        assert when.winners[name] == [[f"!B&!C, A {edge}"] * 3] * 2
    assert (default.slews, default.loads) == ((0.05, 0.6), (0.002, 0.01, 0.04))


def test_missing_related_pin_is_left_out_with_its_reason(plan):
    record = points(plan, rows, leave=("B", "C"), failed={"B-Y": ["p0_0_1_cr: not printed"]})
    tables = assemble(plan, record)
    assert tables.left_out == {"B-Y": ["p0_0_1_cr: not printed"], "C-Y": ["not characterised"]}
    assert {g.timing.related_pin for g in tables.groups} == {"A"}
    assert set(tables.capacitance) == {"A", "B", "C"}
    entry = tables.capacitance["A"]
    assert entry["capacitance"] == pytest.approx(0.5 * (entry["rise_capacitance"] + entry["fall_capacitance"]))


def test_missing_capacitance_is_left_out(plan):
    record = points(plan, rows)
    del record["capacitance"]["C"]
    tables = assemble(plan, record)
    assert tables.left_out == {"capacitance": ["C: not measured"]}
    assert set(tables.capacitance) == {"A", "B"}


def test_points_on_another_grid_raise(plan):
    record = points(plan, rows)
    record["pins"][0]["loads"] = [0.002, 0.01, 0.05]
    with pytest.raises(AssemblyError, match="another grid"):
        assemble(plan, record)
