# ----------------------------------------------------------------------
# test_hand_calculation.py
# Arc and pin capacitance decks against an RC inverter
# ----------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import pytest

from plinth.characterise.decks import render_arc
from plinth.characterise.jobs import arc_job, capacitance_job, cell_points
from plinth.characterise.plan import NEGATIVE, CellPlan, PinPlan, State
from plinth.config import Conditions, Corner
from plinth.run import run_job

NETLIST    = Path(__file__).parent / "cases" / "switch_inverter.spice"
CELL       = "switch_inverter"
PORTS      = ["Y", "A", "VDD", "VSS"]
CORNER     = Corner(name="typ_1p20V_25C", models="mos_tt", vdd=1.2, temp=25)
THRESHOLDS = (0.2, 0.8)

# values in switch_inverter.spice
R_UP       = 20e3          # ohm
R_DOWN     = 10e3          # ohm
C_IN       = 5e-15         # F

LOADS      = (0.01, 0.02, 0.05)       # pF
STEP_SLEW  = 0.0001                   # ns
CENTRE     = 0.3                      # ns

# A doubled R, a swapped edge or ln 4 for ln 2 is off by 50 % or more
TOLERANCE  = 0.01


def pin_plan(slew):
    state = State(output="Y", related="A", side={}, sense=NEGATIVE)
    return PinPlan(output="Y", related="A", slews=(slew,), loads=LOADS, states=[state])


def cell_plan(slew):
    plan = pin_plan(slew)
    return CellPlan(cell=CELL, inputs=["A"], outputs=["Y"], pins=[plan],
                    capacitance={"A": list(plan.states)})


def off_by(measured, expected):
    return abs(measured / expected - 1)


# ----------------------------------------------------------------------
# Delay and transition
# ----------------------------------------------------------------------
# Each switch flips when A crosses vdd/2, which is also the delay's
# trigger, so the input ramp adds nothing in theory. ngspice flips it at
# a time point no later than the ramp's end, so the lag is at most the
# 0.17 ps ramp, 0.25 % of the smallest delay (69 ps).

def hand_values(load):
    c_load = load * 1e-12
    return {"cr": math.log(2) * R_UP   * c_load, "cf": math.log(2) * R_DOWN * c_load,
            "tr": math.log(4) * R_UP   * c_load, "tf": math.log(4) * R_DOWN * c_load}


def test_delay_and_transition_match_rc(tmp_path):
    job = arc_job(CELL, PORTS, pin_plan(STEP_SLEW), CORNER, THRESHOLDS, "hand", netlist=str(NETLIST))
    result = run_job(job, tmp_path)
    assert result.ok, result.failures

    for j, load in enumerate(LOADS):
        measured, hand = result.values[f"p0_0_{j}"], hand_values(load)
        for quantity in ("cr", "cf", "tr", "tf"):
            assert off_by(measured[quantity], hand[quantity]) < TOLERANCE, (load, quantity, measured[quantity])

        # wrong expectations the check must reject
        swapped = {"cr": hand["cf"], "cf": hand["cr"], "tr": hand["tf"], "tf": hand["tr"]}
        for quantity in ("cr", "cf", "tr", "tf"):
            assert off_by(measured[quantity], 2 * hand[quantity]) > TOLERANCE
            assert off_by(measured[quantity], swapped[quantity]) > TOLERANCE
        assert off_by(measured["cr"], hand["tr"]) > TOLERANCE
        assert off_by(measured["tf"], hand["cf"]) > TOLERANCE


def test_missing_netlist_fails(tmp_path):
    job = arc_job(CELL, PORTS, pin_plan(STEP_SLEW), CORNER, THRESHOLDS, "hand",
                  netlist=str(tmp_path / "missing.spice"))
    result = run_job(job, tmp_path)
    assert not result.ok
    assert not result.values


# ----------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------
# The switch control draws no current, so the charge over any part of
# the swing on A is C_IN times that part. The deck's window is the first
# half of each edge, so the charge is half the whole swing's.

@pytest.mark.parametrize("slew", [CENTRE, STEP_SLEW])
def test_pin_capacitance_is_c_in(tmp_path, slew):
    plan = cell_plan(slew)
    job = capacitance_job(CELL, PORTS, plan, CORNER, THRESHOLDS, Conditions(slew=slew, load=LOADS[1]), "hand",
                          netlist=str(NETLIST))
    result = run_job(job, tmp_path)
    assert result.ok, result.failures

    charge = result.values["c_a_0"]
    rise = -charge["charge_rise"] / charge["level_rise"]
    fall =  charge["charge_fall"] / (CORNER.vdd - charge["level_fall"])
    # the window ends at the input's 50 % point, to the resolution of the ramp's steps
    assert charge["level_rise"] == pytest.approx(CORNER.vdd / 2, rel=1e-3)
    assert charge["level_fall"] == pytest.approx(CORNER.vdd / 2, rel=1e-3)
    assert off_by(rise, C_IN) < TOLERANCE, rise
    assert off_by(fall, C_IN) < TOLERANCE, fall

    # arc tables are the delay test's subject
    points = cell_points(dataclasses.replace(plan, pins=[]), CORNER, [result], "hand")
    assert points["capacitance"]["A"]["rise"] == pytest.approx(C_IN * 1e12, rel=TOLERANCE)
    assert points["capacitance"]["A"]["fall"] == pytest.approx(C_IN * 1e12, rel=TOLERANCE)

    # wrong expectations the check must reject
    assert off_by(rise, 2 * C_IN) > TOLERANCE
    assert off_by(fall, 2 * C_IN) > TOLERANCE
    assert off_by(rise, C_IN + LOADS[1] * 1e-12) > TOLERANCE


# ----------------------------------------------------------------------
# Rendered ramp and thresholds
# ----------------------------------------------------------------------
# The delay test above drives a step, so it cannot see the ramp factor.

def test_ramp_and_thresholds_of_the_rendered_deck():
    deck = render_arc(CELL, PORTS, pin_plan(0.3), CORNER, (0.2, 0.8), "hand", netlist=str(NETLIST))
    assert "let t_edge_end = t_edge + 5e-10" in deck           # 0.3 ns over 0.8 - 0.2
    # each input edge from the level it leaves at the operating point
    # bare thresholds give a straight ramp from 20 ps to 520 ps
    assert "alter @VA[pwl] = [ 0 0 2e-11 0 5.2e-10 1.2 ]" in deck
    assert "alter @VA[pwl] = [ 0 1.2 2e-11 1.2 5.2e-10 0 ]" in deck
    assert "val=0.6 rise=1" in deck and "val=0.6 fall=1" in deck
    assert "trig v(Y) val=0.24 rise=1" in deck and "targ v(Y) val=0.96 rise=1" in deck
    assert "trig v(Y) val=0.96 fall=1" in deck and "targ v(Y) val=0.24 fall=1" in deck
    assert f"alter CLOAD c = {LOADS[0]:g}p" in deck
