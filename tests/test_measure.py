# ----------------------------------------------------------------------
# test_measure.py
# Log reading: failed, missing and non-finite measures
# ----------------------------------------------------------------------

import pytest

from plinth.characterise.measure import (PointResult, check_settled, read_log, simulated_seconds,
                                         transient_count)

EXPECTED = ("cr", "cf", "tr", "tf")
VDD      = 1.2
SHARE    = 0.02


PLOTS = iter(range(1, 10000))


def section(name, lines, done=True, reached="1e-15", plot=None):
    body = [f"@point {name}", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "@span 3.5e-10",
            f"@plot {plot or f'tran{next(PLOTS)}'}", f"@reached {reached}"]
    return "\n".join(body + lines + ([f"@done {name}"] if done else []))


def good(name):
    return [f"{name}_cf           =  1.805450e-11 targ=  5.355450e-11 trig=  3.550000e-11",
            f"{name}_tf           =  8.211139e-12 targ=  5.786862e-11 trig=  4.965748e-11",
            f"{name}_cr           =  1.940093e-11 targ=  2.321479e-10 trig=  2.127470e-10",
            f"{name}_tr           =  1.094991e-11 targ=  2.383717e-10 trig=  2.274218e-10"]


def read(*sections, names=("p0_0_0", "p0_0_1")):
    results, _ = read_log("\n".join(["Circuit: * case", *sections, "Note: done"]), list(names), EXPECTED)
    return results


# ----------------------------------------------------------------------
# Points that pass and fail
# ----------------------------------------------------------------------

def test_good_points():
    results = read(section("p0_0_0", good("p0_0_0")), section("p0_0_1", good("p0_0_1")))
    assert all(r.ok for r in results.values())
    assert results["p0_0_1"].values["cr"] == pytest.approx(1.940093e-11)
    assert set(results["p0_0_0"].values) == set(EXPECTED)


def test_missing_measure_fails_the_point():
    lines = [line for line in good("p0_0_0") if "_tf" not in line]
    results = read(section("p0_0_0", lines), section("p0_0_1", good("p0_0_1")))
    assert results["p0_0_0"].failures == ["p0_0_0_tf: not printed"]
    assert results["p0_0_1"].ok


FAILED = [" meas tran p0_0_0_cr trig v(A) val=0.6 fall=1 td=$t_fall targ v(Y) val=0.6 rise=1 td=$t_fall failed!",
          "Error: measure  p0_0_0_cr  trig(TRIG) : out of interval"]


def test_failed_measure_fails_the_point():
    lines = [line for line in good("p0_0_0") if "_cr" not in line] + FAILED
    results = read(section("p0_0_0", lines), section("p0_0_1", good("p0_0_1")))
    point = results["p0_0_0"]
    assert not point.ok and not point.aborted
    assert len(point.failures) == 1 and point.failures[0].startswith("p0_0_0_cr:")
    assert "cr" not in point.values and results["p0_0_1"].ok


def test_failed_measure_is_named_as_failed():
    lines = [line for line in good("p0_0_0") if "_cr" not in line] + FAILED
    results = read(section("p0_0_0", lines), names=("p0_0_0",))
    assert results["p0_0_0"].failures == ["p0_0_0_cr: measure failed"]


@pytest.mark.parametrize("printed", ["nan", "-nan", "inf", "-inf", "NaN", "1e999", "-1.#IND", "failed"])
def test_non_finite_value_fails_the_point(printed):
    lines = [line for line in good("p0_0_0") if "_tr" not in line] + [f"p0_0_0_tr           =  {printed}"]
    results = read(section("p0_0_0", lines), names=("p0_0_0",))
    (failure,) = results["p0_0_0"].failures
    assert failure.startswith("p0_0_0_tr: not a finite number")


def test_timestep_too_small_marks_the_point_aborted():
    lines = ["doAnalyses: TRAN:  Timestep too small; time = 1.2345e-10, timestep = 1.25e-22: trouble with node y",
             "tran simulation(s) aborted"]
    results = read(section("p0_0_0", lines), section("p0_0_1", good("p0_0_1")))
    assert results["p0_0_0"].aborted and not results["p0_0_0"].ok
    assert not results["p0_0_1"].aborted


def test_aborted_scout_marks_its_point_aborted():
    scout = "\n".join(["@scout p0_0_0", "Timestep too small", "@point p0_0_0"] + good("p0_0_0") + ["@done p0_0_0"])
    results = read(scout, names=("p0_0_0",))
    assert results["p0_0_0"].aborted


def scout(name, lines, reached="1e-15"):
    return "\n".join([f"@scout {name}", f"@plot tran{next(PLOTS)}", f"@reached {reached}"] + lines)


def test_scout_with_a_failed_measure_fails_its_point():
    lines = [line.replace("p0_0_0", "scout_p0_0_0") for line in good("p0_0_0") if "_tr" not in line]
    results = read(scout("p0_0_0", lines) + "\n" + section("p0_0_0", good("p0_0_0")), names=("p0_0_0",))
    point = results["p0_0_0"]
    assert not point.ok and not point.aborted
    assert point.failures == ["scout of scout_p0_0_0_tr: not printed"]


def test_scout_that_ends_short_marks_its_point_aborted():
    lines = [line.replace("p0_0_0", "scout_p0_0_0") for line in good("p0_0_0")]
    results = read(scout("p0_0_0", lines, reached="-2e-10") + "\n" + section("p0_0_0", good("p0_0_0")),
                   names=("p0_0_0",))
    assert results["p0_0_0"].aborted


def test_point_that_ends_short_or_makes_no_plot_is_aborted():
    short = read(section("p0_0_0", good("p0_0_0"), reached="-1e-12"), names=("p0_0_0",))
    assert short["p0_0_0"].aborted
    # decks destroy every plot first, so a transient that made none leaves const current
    results = read(section("p0_0_0", good("p0_0_0"), plot="tran1"), section("p0_0_1", good("p0_0_1"), plot="const"))
    assert results["p0_0_1"].aborted and not results["p0_0_0"].aborted


def test_point_without_done_marker_fails():
    results = read(section("p0_0_0", good("p0_0_0")), section("p0_0_1", good("p0_0_1"), done=False))
    assert results["p0_0_0"].ok
    assert results["p0_0_1"].failures == ["p0_0_1: the deck stopped before the point ended"]


def test_point_never_started_fails():
    results = read(section("p0_0_0", good("p0_0_0")))
    assert results["p0_0_1"].failures == ["p0_0_1: never started"]


def test_spans_and_transients_are_counted():
    log = "\n".join([section("p0_0_0", good("p0_0_0")), section("p0_0_1", good("p0_0_1"))])
    assert transient_count(log) == 2
    assert simulated_seconds(log) == pytest.approx(7e-10)


# ----------------------------------------------------------------------
# Settle check
# ----------------------------------------------------------------------

@pytest.mark.parametrize("offset, settled", [(0.03, False), (0.021, False), (0.019, True), (0.01, True)])
@pytest.mark.parametrize("quantity, level", [("settle_first", 0.0), ("settle_last", VDD)])
def test_settle_check(offset, settled, quantity, level):
    values = {"settle_first": 0.0, "settle_last": VDD}
    values[quantity] = level + offset * VDD if level == 0.0 else level - offset * VDD
    result = check_settled(PointResult(name="p0_0_0", values=values), 0.0, VDD, VDD, SHARE)
    assert result.ok is settled
    if not settled:
        (failure,) = result.failures
        assert failure.startswith("p0_0_0: output at") and quantity in failure
