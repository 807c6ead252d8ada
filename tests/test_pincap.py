# ----------------------------------------------------------------------
# test_pincap.py
# Capacitance conditions, effective capacitance, window choice
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, distinct_rows as rows, points
from plinth import config
from plinth.characterise import effective
from plinth.characterise.decks import render_capacitance
from plinth.characterise.jobs import capacitance_job, charges
from plinth.characterise.measure import PointResult, read_log
from plinth.characterise.plan import NEGATIVE, CellPlan, PinPlan, State, plan_cell
from plinth.characterise.tables import assemble
from plinth.config import ConfigError, Conditions, Corner
from plinth.liberty.reader import read_template
from plinth.liberty.writer import WriterError, render
from plinth.run import run_job
from plinth.studies import capstudy

CORNER     = Corner(name="typ_1p20V_25C", models="mos_tt", vdd=1.2, temp=25)
THRESHOLDS = (0.2, 0.8)
CONDITIONS = Conditions(slew=0.3294, load=0.0234)

# receivers of ideal switches: 5 fF on A alone, 120 fF, 2.5 fF more on a
# rising A, and a three-state buffer with 4 fF on Z
SWITCHES   = CASES / "switch_inverter.spice"
HEAVY      = CASES / "heavy_inverter.spice"
EDGES      = CASES / "edge_inverter.spice"
BUFFER     = CASES / "switch_ebufn.spice"
PORTS      = ["Y", "A", "VDD", "VSS"]
C_IN       = 5e-3          # pF
C_EDGE     = 2.5e-3        # pF
C_Z        = 4e-3          # pF
TOLERANCE  = 0.01


def receiver(name, slews=(0.05, 0.6), loads=(0.002, 0.01, 0.04)):
    state = State(output="Y", related="A", side={}, sense=NEGATIVE)
    pin = PinPlan(output="Y", related="A", slews=slews, loads=loads, states=[state])
    return CellPlan(cell=name, inputs=["A"], outputs=["Y"], pins=[pin], capacitance={"A": [state]})


# ----------------------------------------------------------------------
# Conditions by value (design review, G4)
# ----------------------------------------------------------------------

def sheet(tmp_path, section):
    """The library description with its [capacitance] table replaced."""
    text = config.SHEET.read_text()
    start = text.index("[capacitance]")
    end = text.index("\n\n", start)
    path = tmp_path / "sheet.toml"
    path.write_text(text[:start] + section + text[end + 1:])
    return path


def test_conditions_are_read():
    assert config.load().capacitance == CONDITIONS


def test_conditions_of_a_written_section(tmp_path):
    assert config.load(sheet(tmp_path, "[capacitance]\nslew = 0.1\nload = 0.002\n")).capacitance == \
        Conditions(slew=0.1, load=0.002)


@pytest.mark.parametrize("section, message", [
    ("", "no \\[capacitance\\] table"),
    ("[capacitance]\nload = 0.0234\n", "no slew"),
    ("[capacitance]\nslew = 0.3294\n", "no load"),
    ("[capacitance]\nslew = 0.3294\nload = 0.0234\nwindow = 0.5\n", "unknown keys window"),
    ("[capacitance]\nslew = \"0.3294\"\nload = 0.0234\n", "slew must be a positive number"),
    ("[capacitance]\nslew = 0.3294\nload = 0\n", "load must be a positive number"),
    ("[capacitance]\nslew = -0.3294\nload = 0.0234\n", "slew must be a positive number"),
    ("[capacitance]\nslew = nan\nload = 0.0234\n", "slew must be a positive number"),
    ("[capacitance]\nslew = true\nload = 0.0234\n", "slew must be a positive number"),
])
def test_missing_or_garbled_conditions_fail(tmp_path, section, message):
    with pytest.raises(ConfigError, match=message):
        config.load(sheet(tmp_path, section))


def test_a_changed_grid_leaves_the_capacitance_deck_unchanged():
    shipped = receiver("switch_inverter")
    refined = receiver("switch_inverter", slews=(0.05, 0.1, 0.3, 0.6, 1.2), loads=(0.002, 0.005, 0.01, 0.02, 0.04))
    decks = [render_capacitance("switch_inverter", PORTS, plan, CORNER, THRESHOLDS, CONDITIONS, "case")
             for plan in (shipped, refined)]
    assert decks[0] == decks[1]
    # the ramp and load are the conditions', not the grid's middle
    assert "let t_rise_end = t_rise + 5.49e-10" in decks[0]
    assert "CLOAD_Y Y 0 0.0234p" in decks[0]


def written_pin(template, plan, cell, pin, result):
    """The pin's group in a library written from the measured capacitance of its cell."""
    record = points(plan, rows)
    record["capacitance"][pin] = charges(result, pin, [state.label() for state in plan.capacitance[pin]],
                                         CORNER.vdd)
    text = render(template, CORNER, [assemble(plan, record)], "case")
    return parse_liberty(text).get_group("cell", cell).get_group("pin", pin)


CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


def test_a_changed_grid_leaves_the_written_values_unchanged(tmp_path, small):
    shipped = plan_cell(small.cell("case_inv"))
    refined = dataclasses.replace(shipped, pins=[dataclasses.replace(shipped.pins[0], slews=(0.1, 0.3, 0.9),
                                                                     loads=(0.001, 0.005, 0.02, 0.08))])
    found = []
    for index, plan in enumerate((shipped, refined)):
        job = capacitance_job("switch_inverter", PORTS, plan, CORNER, THRESHOLDS, CONDITIONS, "case",
                              netlist=str(SWITCHES))
        result = run_job(job, tmp_path / str(index))
        assert result.ok, result.failures
        pin = written_pin(small, plan, "case_inv", "A", result)
        found.append({key: pin[key] for key in CAPACITANCES + ("rise_capacitance_range", "fall_capacitance_range")})
    assert found[0] == found[1]
    # the grids themselves were written
    assert shipped.pins[0].slews != refined.pins[0].slews


# ----------------------------------------------------------------------
# Effective capacitance: a plain capacitor comes back as itself
# ----------------------------------------------------------------------
# The switches' control draws no current, so the receiver is 5 fF and no
# more, and the stand-in that matches it is 5 fF too. A doubled or
# halved capacitor would lie 100 % or 50 % off. The receiver's 20 kohm
# pull-up settles a small load only within the deck's window.

RECEIVER_LOAD = 0.002      # pF

def run_case(tmp_path, netlist, slew=0.0186, load=RECEIVER_LOAD):
    plan = receiver(Path(netlist).stem)
    (case,) = effective.effective_cases(plan, [slew])
    job = effective.effective_job(plan.cell, PORTS, plan, case, CORNER, THRESHOLDS, load, "case",
                                  netlist=str(netlist))
    return run_job(job, tmp_path), case


def test_plain_capacitor_comes_back_as_itself(tmp_path):
    result, case = run_case(tmp_path, SWITCHES)
    assert result.ok, result.failures
    values = effective.effective_values(result, case)
    for measure in effective.MEASURES:
        found = values[f"capacitance_{measure}"]
        assert abs(found / C_IN - 1) < TOLERANCE, (measure, found)
        assert abs(found / (2 * C_IN) - 1) > TOLERANCE
        assert abs(found / (C_IN / 2) - 1) > TOLERANCE


def test_receiver_beyond_the_bracket_fails(tmp_path):
    result, case = run_case(tmp_path, HEAVY)
    assert not result.ok
    assert any("does not bracket" in failure for failure in result.failures), result.failures
    with pytest.raises(effective.EffectiveError):
        effective.effective_values(result, case)


# The fixed window of 1 ns after each ramp, by hand. The pull-up of
# 20 kohm takes Y within 2 % of the rail in 20 kohm x C x ln(50), from
# about 12 ps after the falling ramp ends (the driver's delay less half
# the ramp), and the deck looks at 0.999 of the window. That is 0.982 ns
# with 12.4 fF, just inside, and 1.029 ns with 13.0 fF, just past.

@pytest.mark.parametrize("load, settled", [(0.0124, True), (0.0130, False)])
def test_receiver_output_settles_within_the_fixed_window(tmp_path, load, settled):
    assert effective.WINDOW == 1e-9
    result, _ = run_case(tmp_path, SWITCHES, load=load)
    assert result.ok == settled, result.failures
    if not settled:
        assert any("not settled at 1.2 V when the window closed (settle_last)" in failure
                   for failure in result.failures), result.failures


def bracketed(target, low, high):
    point = PointResult(name="e_a_0_0")
    for measure in effective.MEASURES:
        point.values.update({measure: 2.0, f"low_{measure}": 1.0, f"high_{measure}": 3.0})
    point.values.update({"delay_rise": target, "low_delay_rise": low, "high_delay_rise": high})
    return effective.check_bracket(point)


@pytest.mark.parametrize("target, low, high, ok", [
    (2.0, 1.0, 3.0, True),
    (1.0, 1.0, 3.0, False),        # on the least end
    (0.999, 1.0, 3.0, False),
    (1.001, 1.0, 3.0, True),
    (3.0, 1.0, 3.0, False),        # on the greatest end
    (3.001, 1.0, 3.0, False),
    (2.999, 1.0, 3.0, True),
    (2.0, 3.0, 1.0, False),        # ends in the wrong order
])
def test_bracket_limits(target, low, high, ok):
    point = bracketed(target, low, high)
    assert point.ok == ok, point.failures
    if not ok:
        assert point.failures[0].startswith("e_a_0_0_delay_rise: the bisection does not bracket")


def effective_log(drop=None, value="1.5e-15"):
    lines = ["@point e_a_0_0"]
    for count in range(effective.ITERATIONS + 3):
        lines += ["@span 4e-9", f"@plot tran{count + 1}", "@reached 1e-15"]
    for quantity in effective.quantities():
        if quantity != drop:
            lines.append(f"e_a_0_0_{quantity} = {value}")
    lines.append("@done e_a_0_0")
    return "\n".join(lines)


def test_every_effective_measure_is_expected():
    results, _ = read_log(effective_log(), ["e_a_0_0"], effective.quantities())
    assert results["e_a_0_0"].ok
    assert len(effective.quantities()) == 4 * (effective.ITERATIONS + 4) + 2


@pytest.mark.parametrize("drop", ["delay_rise", "high_slew_fall", "trial_delay_fall_0",
                                  f"trial_slew_rise_{effective.ITERATIONS - 1}", "capacitance_delay_rise"])
def test_missing_effective_measure_fails(drop):
    results, _ = read_log(effective_log(drop), ["e_a_0_0"], effective.quantities())
    assert results["e_a_0_0"].failures == [f"e_a_0_0_{drop}: not printed"]


def test_garbled_effective_measure_fails():
    results, _ = read_log(effective_log(value="nan"), ["e_a_0_0"], effective.quantities())
    assert not results["e_a_0_0"].ok


# ----------------------------------------------------------------------
# Rise and fall follow the input's edge
# ----------------------------------------------------------------------
# The edge inverter's A sees 7.5 fF through the first half of a rising
# edge and 5 fF through that of a falling one, 50 % apart, so a swap of
# rise and fall anywhere between the deck and the written library, or in
# the effective capacitance, lands 33 % off.

def test_written_rise_and_fall_follow_the_input_edge(tmp_path, small):
    plan = plan_cell(small.cell("case_inv"))
    job = capacitance_job("edge_inverter", PORTS, plan, CORNER, THRESHOLDS, CONDITIONS, "case",
                          netlist=str(EDGES))
    result = run_job(job, tmp_path)
    assert result.ok, result.failures
    pin = written_pin(small, plan, "case_inv", "A", result)
    rise, fall = float(pin["rise_capacitance"]), float(pin["fall_capacitance"])
    assert rise / fall - 1 > 0.2
    assert abs(rise / (C_IN + C_EDGE) - 1) < TOLERANCE, rise
    assert abs(fall / C_IN - 1) < TOLERANCE, fall


def test_effective_rise_and_fall_follow_the_input_edge(tmp_path):
    result, case = run_case(tmp_path, EDGES)
    assert result.ok, result.failures
    values = effective.effective_values(result, case)
    rise, fall = values["capacitance_delay_rise"], values["capacitance_delay_fall"]
    assert abs(rise / (C_IN + C_EDGE) - 1) < TOLERANCE, rise
    assert abs(fall / C_IN - 1) < TOLERANCE, fall


# ----------------------------------------------------------------------
# Three-state output with its driver off
# ----------------------------------------------------------------------
# Z is the pin itself, so it takes no receiver load and has no output of
# its own to settle. The switch buffer's Z is a plain 4 fF.

@pytest.fixture(scope="module")
def buffer():
    return plan_cell(read_template(CASES / "ebufn.lib").cell("case_ebufn"))


BUFFER_PORTS = ["Z", "A", "TE_B", "VDD", "VSS"]


def test_output_cases_take_every_state_and_slew(buffer):
    cases = effective.effective_cases(buffer, [0.0186, 2.5074], outputs=True)
    assert [(c["name"], c["label"], c["slew"]) for c in cases] == [
        ("e_z_0_0", "!A&TE_B", 0.0186), ("e_z_0_1", "!A&TE_B", 2.5074),
        ("e_z_1_0", "A&TE_B", 0.0186), ("e_z_1_1", "A&TE_B", 2.5074)]
    assert all(c["output"] is None and c["settle"] is None for c in cases)
    deck = effective.render_effective("case_ebufn", BUFFER_PORTS, buffer.outputs, cases[0], CORNER, THRESHOLDS,
                                      RECEIVER_LOAD, "case", PORTS)
    assert "CLOAD" not in deck and "settle" not in deck
    assert "settle_first" not in effective.quantities(settled=False)


@pytest.mark.parametrize("level", [0, 1])
def test_output_plain_capacitor_comes_back_as_itself(tmp_path, buffer, level):
    (case,) = [c for c in effective.effective_cases(buffer, [0.3294], outputs=True) if c["levels"]["A"] == level]
    job = effective.effective_job("switch_ebufn", BUFFER_PORTS, buffer, case, CORNER, THRESHOLDS, RECEIVER_LOAD,
                                  "case", netlist=str(BUFFER))
    result = run_job(job, tmp_path)
    assert result.ok, result.failures
    values = effective.effective_values(result, case)
    for edge in ("rise", "fall"):
        found = values[f"capacitance_delay_{edge}"]
        assert abs(found / C_Z - 1) < TOLERANCE, (edge, found)


# ----------------------------------------------------------------------
# Window choice
# ----------------------------------------------------------------------

def table(**rms):
    return {name: dict(rms=value, median=value, worst=value, cases=4) for name, value in rms.items()}


@pytest.mark.parametrize("first, second", [("half", "whole"), ("whole", "half")])
def test_least_rms_is_chosen_in_both_orders(first, second):
    assert capstudy.choose(table(**{first: 0.05, second: 0.29}), 4) == first
    assert capstudy.choose(table(**{second: 0.29, first: 0.05}), 4) == first


def test_output_window_is_never_chosen():
    assert capstudy.choose(table(output=0.01, ramp=0.2), 4) == "ramp"


def test_window_that_misses_cases_is_not_chosen():
    found = table(half=0.01, whole=0.2)
    found["half"]["cases"] = 3
    assert capstudy.choose(found, 4) == "whole"
    with pytest.raises(capstudy.StudyError):
        capstudy.choose(table(output=0.01), 4)


def test_scores_are_rms_of_relative_error():
    windows = {("c", "A", "-", "rise"): {"half": 1.1, "whole": 1.5}, ("c", "A", "-", "fall"): {"half": 0.8}}
    judge = {("c", "A", "-", "rise", 0.1): 1.0, ("c", "A", "-", "fall", 0.1): 1.0}
    found = capstudy.scores(windows, judge)
    assert found["half"]["rms"] == pytest.approx(((0.1 ** 2 + 0.2 ** 2) / 2) ** 0.5)
    assert found["half"]["worst"] == pytest.approx(-0.2)
    assert found["whole"]["cases"] == 1


def test_deck_window_is_recognised():
    windows = {("c", "A", "-", "rise"): {"whole": 3.75, "half": 2.80}}
    assert capstudy.deck_window({("c", "A", "-", "rise"): 2.80}, windows) == "half"
    assert capstudy.deck_window({("c", "A", "-", "rise"): 3.00}, windows) is None


def test_window_with_no_swing_fails():
    values = {"half_charge_rise": -1e-15, "half_level_rise": 0.0}
    with pytest.raises(capstudy.StudyError, match="moved 0 V"):
        capstudy.window_capacitance(values, "half", "rise", 1.2)


# ----------------------------------------------------------------------
# Written ranges
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def small():
    return read_template(CASES / "small.lib")


@pytest.mark.parametrize("values", [(0.0031, 0.0027), (0.0027, 0.0031)])
def test_ranges_hold_least_and_greatest_in_both_orders(small, values):
    plan = plan_cell(small.cell("case_nor2"))
    record = points(plan, rows)
    record["capacitance"]["A"]["cases"] = [{"label": "!B", "rise": values[0], "fall": values[1]},
                                           {"label": "B", "rise": values[1], "fall": values[0]}]
    text = render(small, CORNER, [assemble(plan, record)], "case")
    pin = parse_liberty(text).get_group("cell", "case_nor2").get_group("pin", "A")
    for edge in ("rise", "fall"):
        assert [float(v) for v in pin[f"{edge}_capacitance_range"]] == [0.0027, 0.0031]
    # written as the kit writes them, each range after its own capacitance
    body = text.split("pin (A)")[-1].split("}")[0]
    lines = [line.split()[0] for line in body.splitlines()[2:] if line.strip()]
    assert lines == ["capacitance", "rise_capacitance", "rise_capacitance_range", "fall_capacitance",
                     "fall_capacitance_range"]


def test_three_state_output_range_is_its_own_value():
    template = read_template(CASES / "ebufn.lib")
    plan = plan_cell(template.cell("case_ebufn"))
    record = points(plan, rows)
    record["capacitance"]["Z"]["cases"] = [{"label": "!A&TE_B", "rise": 0.003, "fall": 0.004},
                                           {"label": "A&TE_B", "rise": 0.005, "fall": 0.006}]
    entry = assemble(plan, record).capacitance["Z"]
    assert entry["rise_capacitance_range"] == (entry["rise_capacitance"],) * 2
    assert entry["fall_capacitance_range"] == (entry["fall_capacitance"],) * 2


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_range_whose_least_exceeds_its_greatest_fails(small, edge):
    plan = plan_cell(small.cell("case_nor2"))
    tables = assemble(plan, points(plan, rows))
    tables.capacitance["B"][f"{edge}_capacitance_range"] = (0.0031, 0.0027)
    with pytest.raises(WriterError, match=f"case_nor2: B {edge}_capacitance_range has its least value 0.0031 "
                                          f"above its greatest 0.0027"):
        render(small, CORNER, [tables], "case")


def test_pin_without_states_is_left_out(small):
    plan = plan_cell(small.cell("case_nor2"))
    record = points(plan, rows)
    record["capacitance"]["B"]["cases"] = []
    tables = assemble(plan, record)
    assert tables.left_out == {"capacitance": ["B: no measured state"]}


# ----------------------------------------------------------------------
# Pins beyond 5 % of their effective capacitance
# ----------------------------------------------------------------------

def pins(*offsets):
    return {("sg13g2_inv_1", f"P{index}"): {"written": 0.003 * (1 + offset), "effective": 0.003}
            for index, offset in enumerate(offsets)}


def test_limit_of_the_listing():
    missed = capstudy.misses(pins(0.051, 0.049, -0.051, -0.049))
    assert sorted(pin for _, pin in missed) == ["P0", "P2"]


# ----------------------------------------------------------------------
# The kit's figures, read only to compare
# ----------------------------------------------------------------------

KIT = """\
library (case) {
  cell (case_inv) {
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0026, 0.0033);
      fall_capacitance : 0.0028;
      %s
    }
  }
}
"""


def test_kit_ranges_are_read(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT % "fall_capacitance_range (0.0025, 0.0032);")
    found = capstudy.kit_capacitances(path, [("case_inv", "A")])
    assert found[("case_inv", "A")] == {"capacitance": 0.0029, "rise_range": (0.0026, 0.0033),
                                        "fall_range": (0.0025, 0.0032)}


def test_kit_without_a_range_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT % "")
    with pytest.raises(capstudy.StudyError, match="no fall_capacitance_range"):
        capstudy.kit_capacitances(path, [("case_inv", "A")])


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def study_result(written=0.00290, deck="half"):
    slews = (0.0186, 0.3294, 2.5074)
    windows, effective_found, matched = {}, {}, {}
    for edge in ("rise", "fall"):
        windows[("sg13g2_inv_1", "A", "-", edge)] = {w["name"]: 0.0030 for w in capstudy.WINDOWS}
        windows[("sg13g2_inv_1", "A", "-", edge)]["half"] = 0.0028
        for slew in slews:
            effective_found[("sg13g2_inv_1", "A", "-", edge, slew)] = 0.0027
            matched[("sg13g2_inv_1", "A", "-", edge, slew)] = 0.0029
    table = capstudy.scores(windows, effective_found)
    return dict(run="20261220T000000Z-capstudy", corner=CORNER, conditions=CONDITIONS, slews=slews,
                cells=["sg13g2_inv_1"], windows=windows, effective=effective_found, matched=matched, outputs={},
                table=table, chosen=capstudy.choose(table, len(effective_found)), deck=deck,
                pins={("sg13g2_inv_1", "A"): {"written": written, "effective": 0.0027, "whole": 0.0030,
                                              "rise_range": (0.0029, 0.0029), "fall_range": (0.0029, 0.0029)}},
                kit={("sg13g2_inv_1", "A"): {"capacitance": 0.00287, "rise_range": (0.0026, 0.0033),
                                             "fall_range": (0.0026, 0.0032)}},
                transients=38, cpu=12.0)


def test_report_names_its_run_and_its_pins(tmp_path):
    path = tmp_path / "pincap.md"
    capstudy.report(study_result(), path)
    text = path.read_text()
    assert "run 20261220T000000Z-capstudy" in text
    titles = [line for line in text.splitlines() if line.startswith("## ")]
    assert titles == ["## 1. Method", "## 2. Choice", "## 3. Cases", "## 4. Against the kit",
                      "## 5. Three-state output", "## 6. Pins beyond the limit", "## 7. Simulation"]
    assert "| inv_1 | A | 2.870 |" in text
    assert "- sg13g2_inv_1/A: written 2.900 fF, effective 2.700 fF" in text
    assert "No cell of the study has a three-state output." in text


def test_report_says_when_the_deck_holds_another_window(tmp_path):
    path = tmp_path / "pincap.md"
    capstudy.report(study_result(written=0.0028, deck="whole"), path)
    text = path.read_text()
    assert "reproduces the whole window, not the half window that this study chose" in text
    assert "No pin's written capacitance lies more than 5 %" in text


def test_report_gives_a_three_state_output_against_its_judge(tmp_path):
    path = tmp_path / "pincap.md"
    found = study_result()
    found["outputs"] = {
        ("sg13g2_ebufn_2", "Z", "!A&TE_B", "rise"): {"whole": 0.0045, "written": 0.0055,
                                                     "effective": [0.0044, 0.0050, 0.0054]},
        ("sg13g2_ebufn_2", "Z", "!A&TE_B", "fall"): {"whole": 0.0045, "written": 0.0026,
                                                     "effective": [0.0020, 0.0025, 0.0027]}}
    capstudy.report(found, path)
    text = path.read_text()
    assert "| ebufn_2 | Z | !A&TE_B | rise | 4.500 | 5.500 | 4.400 | 5.000 | 5.400 | +10.0 | -10.0 |" in text
    assert "| ebufn_2 | Z | !A&TE_B | fall | 4.500 | 2.600 | 2.000 | 2.500 | 2.700 | +4.0 | +80.0 |" in text
    assert ("Written lies from +4.0 to +10.0 % from the effective capacitance in every state and edge, and the "
            "whole swing from -10.0 to +80.0 %.") in text


# ----------------------------------------------------------------------
# The study's written capacitance against its effective capacitance
# ----------------------------------------------------------------------
# signoff judges an input's capacitance by its charge over the whole
# swing, which counts Miller charge that does not slow the driving net.
# This check holds each edge's written value to its effective capacitance.

STAND_IN = [("sg13g2_inv_1", "A"), ("sg13g2_ebufn_2", "A")]


@pytest.fixture(scope="module")
def kit_study(tmp_path_factory):
    cells = sorted({cell for cell, _ in STAND_IN})
    return capstudy.study(cells, workers=2, run="stand-in", runs=tmp_path_factory.mktemp("runs"))


@pytest.mark.parametrize("cell, pin", STAND_IN)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_written_capacitance_lies_near_its_effective_capacitance(kit_study, cell, pin, edge):
    middle = kit_study["slews"][1]
    judged = [value for (name, port, _, side, slew), value in kit_study["effective"].items()
              if (name, port, side, slew) == (cell, pin, edge, middle)]
    assert judged
    written = kit_study["pins"][(cell, pin)][edge]
    off = abs(written / (sum(judged) / len(judged)) - 1) * 100
    assert off <= capstudy.LIMIT_PCT, f"{cell}/{pin} {edge}: {off:.1f} %"
