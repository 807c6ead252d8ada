# ----------------------------------------------------------------------
# test_voltage_law.py
# Voltage laws of the extrapolation study
# ----------------------------------------------------------------------

import pytest

from plinth.products.generate import weighted
from plinth.studies import voltage_law
from plinth.studies.voltage_law import (LAWS, StudyError, least_squares_weights, line_through_the_upper_two,
                                        parabola_in_voltage)

VOLTAGES = [1.20, 1.32, 1.50]


def test_each_law_is_exact_on_its_own_law_by_hand():
    # 0.02 + 0.06 / V at 1.65 V is 0.0563636
    inverse = [0.02 + 0.06 / v for v in VOLTAGES]
    assert weighted(least_squares_weights(1.65, VOLTAGES), inverse) == pytest.approx(0.0563636363636, rel=1e-10)
    assert weighted(line_through_the_upper_two(1.65, VOLTAGES), inverse) == pytest.approx(0.0563636363636,
                                                                                            rel=1e-10)
    # 0.1 - 0.04 V + 0.01 V^2 at 1.65 V is 0.061225
    square = [0.1 - 0.04 * v + 0.01 * v * v for v in VOLTAGES]
    assert weighted(parabola_in_voltage(1.65, VOLTAGES), square) == pytest.approx(0.061225, rel=1e-10)


def test_laws_differ_off_their_own_law():
    # on 0.02 + 0.06 / V + 0.01 / V^2 only the parabola in 1/V is exact
    law = [0.02 + 0.06 / v + 0.01 / v ** 2 for v in VOLTAGES]
    values = {name: weighted(weights(1.65, VOLTAGES), law) for name, weights in LAWS}
    exact = 0.02 + 0.06 / 1.65 + 0.01 / 1.65 ** 2
    assert values[LAWS[0][0]] == pytest.approx(exact, rel=1e-10)
    assert all(abs(value - exact) > 1e-6 for name, value in values.items() if name != LAWS[0][0])


def test_the_lowest_voltage_takes_no_weight_in_either_order():
    assert line_through_the_upper_two(1.65, VOLTAGES)[0] == 0.0
    assert line_through_the_upper_two(1.65, list(reversed(VOLTAGES)))[2] == 0.0


def test_a_study_without_the_direct_library_fails(tmp_path):
    with pytest.raises(StudyError, match="no direct library of fast_1p65V_m40C"):
        voltage_law.study("ci", sheets=tmp_path, out=tmp_path / "out")
