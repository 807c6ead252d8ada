# ----------------------------------------------------------------------
# test_generate.py
# Corner generation weights, tables and the generated-corner check
# ----------------------------------------------------------------------

import json
import re

import pytest

from plinth.config import Corner
from plinth.characterise.tables import CellTables, GroupTables
from plinth.liberty.model import TimingTemplate
from plinth.liberty.writer import index_2
from plinth.products.corner_check import CheckError, Entry, check, worst
from plinth.products.generate import (INVERSE, LINEAR, QUADRATIC, GenerateError, combine_records,
                                      inverse_voltage_weights, neighbour_record, quadratic_weights, recipe,
                                      temperature_weights, weighted)


def corner(name, vdd, temp, models="mos_tt", generated=False):
    return Corner(name=name, models=models, vdd=vdd, temp=temp, generated=generated)


TYP_25  = corner("typ_1p20V_25C", 1.20, 25)
TYP_125 = corner("typ_1p20V_125C", 1.20, 125)
TYP_M40 = corner("typ_1p20V_m40C", 1.20, -40)
TYP_105 = corner("typ_1p20V_105C", 1.20, 105, generated=True)
FAST = [corner(f"fast_{v:.2f}".replace(".", "p") + "V_m40C", v, -40, "mos_ff") for v in (1.20, 1.32, 1.50)]
FAST_TARGET = corner("fast_1p65V_m40C", 1.65, -40, "mos_ff")


# ----------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------

def test_weight_of_the_lower_neighbour_by_hand():
    # w = (125 - 105) / (125 - 25) = 0.2 on 25 C
    assert temperature_weights(105, [25, 125]) == pytest.approx([0.2, 0.8], abs=1e-15)


def test_neighbours_in_either_order_give_one_value():
    values = {25: 0.100, 125: 0.130}
    forward = weighted(temperature_weights(105, [25, 125]), [values[25], values[125]])
    backward = weighted(temperature_weights(105, [125, 25]), [values[125], values[25]])
    assert forward == pytest.approx(0.124, abs=1e-15)
    assert backward == pytest.approx(forward, abs=1e-15)


def test_recipe_takes_the_bracketing_pair_in_either_listing():
    for available in ([TYP_25, TYP_125, TYP_105], [TYP_105, TYP_125, TYP_25]):
        made = recipe(TYP_105, available)
        assert made.method == LINEAR
        assert [c.name for c in made.neighbours] == ["typ_1p20V_25C", "typ_1p20V_125C"]
        assert made.weights == pytest.approx([0.2, 0.8], abs=1e-15)
        assert not made.extrapolated and not made.flags


def test_a_temperature_of_a_neighbour_returns_it_exactly():
    value = 0.1234567891234
    for weights in (temperature_weights(25, [25, 125]), temperature_weights(125, [25, 125]),
                    quadratic_weights(25, [-40, 25, 125]), quadratic_weights(-40, [-40, 25, 125])):
        values = [value if w == 1 else 0.987654321 for w in weights]
        assert sorted(weights) == [0, 0, 1][-len(weights):] or sorted(weights) == [0, 1]
        assert weighted(weights, values) == value
    # a corner characterised at the target's conditions under another name
    twin = corner("typ_1p20V_125C_twin", 1.20, 125)
    made = recipe(corner("typ_1p20V_125C", 1.20, 125, generated=True), [TYP_25, twin])
    assert made.weights == [0.0, 1.0] and made.neighbours == [TYP_25, twin] and not made.extrapolated


def test_125_is_not_flagged_and_150_is_extrapolated_and_flagged():
    edge = recipe(corner("typ_1p20V_125C", 1.20, 125, generated=True), [TYP_25, TYP_M40])
    assert edge.extrapolated and edge.flags and "model extrapolation" not in " ".join(edge.flags)

    at_edge = recipe(TYP_105, [TYP_25, TYP_125])
    assert not at_edge.flags

    hot = recipe(corner("typ_1p20V_150C", 1.20, 150, generated=True), [TYP_25, TYP_125, TYP_M40])
    assert hot.method == LINEAR and hot.extrapolated
    assert [c.temp for c in hot.neighbours] == [25, 125]
    # w = (125 - 150) / (125 - 25) = -0.25
    assert hot.weights == pytest.approx([-0.25, 1.25], abs=1e-15)
    assert any("model extrapolation" in flag for flag in hot.flags)


def test_just_past_the_model_range_is_flagged():
    assert any("model extrapolation" in f for f in recipe(corner("typ_1p20V_m41C", 1.20, -41, generated=True),
                                                           [TYP_25, TYP_125]).flags)
    assert not any("model extrapolation" in f for f in recipe(corner("typ_1p20V_m40C", 1.20, -40, generated=True),
                                                               [TYP_25, TYP_125]).flags)


def test_quadratic_through_three_by_hand():
    # value = T^2: through -40, 25 and 125, the parabola is exact at 85
    weights = quadratic_weights(85, [-40, 25, 125])
    assert weighted(weights, [1600, 625, 15625]) == pytest.approx(7225, rel=1e-12)
    made = recipe(corner("typ_1p20V_85C", 1.20, 85, generated=True), [TYP_125, TYP_M40, TYP_25])
    assert made.method == QUADRATIC and [c.temp for c in made.neighbours] == [-40, 25, 125]


def test_inverse_voltage_fit_returns_the_law_at_1p65_by_hand():
    # value = 0.02 + 0.06 / V: 0.07, 0.0654545, 0.06 at 1.20, 1.32, 1.50; at 1.65, 0.02 + 0.0363636
    law = [0.02 + 0.06 / v for v in (1.20, 1.32, 1.50)]
    weights = inverse_voltage_weights(1.65, [1.20, 1.32, 1.50])
    assert weighted(weights, law) == pytest.approx(0.0563636363636, rel=1e-10)
    made = recipe(FAST_TARGET, FAST + [FAST_TARGET])
    assert made.method == INVERSE and made.extrapolated
    assert [c.vdd for c in made.neighbours] == [1.20, 1.32, 1.50]


def test_no_neighbours_fails():
    with pytest.raises(GenerateError, match="no two characterised corners"):
        recipe(TYP_105, [TYP_25, corner("fast_1p20V_m40C", 1.20, -40, "mos_ff")])
    with pytest.raises(GenerateError):
        temperature_weights(25, [25, 25])
    with pytest.raises(GenerateError):
        inverse_voltage_weights(1.65, [1.2])


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def record(corner_name, scale, z_capacitance=None, states=(1.0,), cell="sg13g2_inv_1"):
    """A cell's measured points: one pin, one state per factor in states, and pin A's capacitance."""
    def rows(factor):
        return [[0.10 * scale * factor, 0.20 * scale * factor], [0.15 * scale * factor, 0.30 * scale * factor]]

    made = {"cell": cell, "corner": corner_name, "vdd": 1.2, "temp": 25, "run": "case", "failed": {},
            "reruns": {}, "capacitance": {}, "pins": [
                {"output": "Y", "related": "A", "kind": "combinational", "slews": [0.1, 0.5],
                 "loads": [0.001, 0.01],
                 "states": [{"side": {"B": k}, "sense": "negative_unate", "level": None, "label": f"state{k}",
                             "tables": {name: rows(factor) for name in TABLES}}
                            for k, factor in enumerate(states)]}]}
    made["capacitance"]["A"] = {"rise": 0.003 * scale, "fall": 0.002 * scale, "rise_range": [], "fall_range": [],
                                "cases": [{"label": "B", "rise": 0.0031 * scale, "fall": 0.0019 * scale},
                                          {"label": "!B", "rise": 0.0029 * scale, "fall": 0.0021 * scale}]}
    if z_capacitance is not None:
        made["capacitance"]["Z"] = {"rise": z_capacitance, "fall": z_capacitance, "rise_range": [], "fall_range": [],
                                    "cases": [{"label": "TE_B", "rise": z_capacitance, "fall": z_capacitance}]}
    return made


def test_neighbours_30_percent_apart_right_and_swapped_weights():
    # direct value at 105 C taken on the straight line between the neighbours
    low, high = record("typ_1p20V_25C", 1.0), record("typ_1p20V_125C", 1.3)
    direct = 0.2 * 0.10 + 0.8 * 0.13
    right = combine_records(temperature_weights(105, [25, 125]), [low, high], TYP_105, "case")
    swapped = combine_records([0.8, 0.2], [low, high], TYP_105, "case")

    def value(made):
        return made["pins"][0]["states"][0]["tables"]["cell_rise"][0][0]

    def share(made):
        return Entry("sg13g2_inv_1", ("A", "Y", "combinational", ""), "cell_rise", 0.1, 0.001, value(made),
                     direct).share

    assert value(right) == pytest.approx(0.124, abs=1e-15) and share(right) < 1e-12
    # swapped: 0.8 x 0.10 + 0.2 x 0.13 = 0.106, 14.5 % under
    assert value(swapped) == pytest.approx(0.106, abs=1e-15) and share(swapped) > 1
    assert right["corner"] == "typ_1p20V_105C" and right["temp"] == 105


def test_states_take_the_weights_before_the_slowest_is_chosen():
    # state 1 is slower at 25 C, state 0 at 125 C; at 105 C state 0 wins
    low = record("typ_1p20V_25C", 1.0, states=(1.0, 1.2))
    high = record("typ_1p20V_125C", 1.0, states=(1.5, 1.1))
    made = combine_records([0.2, 0.8], [low, high], TYP_105, "case")
    first, second = (made["pins"][0]["states"][k]["tables"]["cell_rise"][0][0] for k in range(2))
    assert first == pytest.approx(0.1 * (0.2 * 1.0 + 0.8 * 1.5), abs=1e-15)
    assert second == pytest.approx(0.1 * (0.2 * 1.2 + 0.8 * 1.1), abs=1e-15)
    assert first > second
    # the grid is copied, never weighted
    assert made["pins"][0]["slews"] == [0.1, 0.5] and made["pins"][0]["loads"] == [0.001, 0.01]


def test_capacitance_and_its_states_take_the_weights():
    made = combine_records([0.2, 0.8], [record("a", 1.0), record("b", 1.3)], TYP_105, "case")
    entry = made["capacitance"]["A"]
    assert entry["rise"] == pytest.approx(0.003 * 1.24, rel=1e-12)
    assert [c["rise"] for c in entry["cases"]] == pytest.approx([0.0031 * 1.24, 0.0029 * 1.24], rel=1e-12)
    assert entry["rise_range"] == pytest.approx([0.0029 * 1.24, 0.0031 * 1.24], rel=1e-12)


def test_three_state_axis_gets_the_generated_capacitance():
    # the writer's index_2 of a three-state output is external load plus its own generated capacitance
    made = combine_records([0.2, 0.8], [record("a", 1.0, 0.004), record("b", 1.3, 0.005)], TYP_105, "case")
    assert made["capacitance"]["Z"]["rise"] == pytest.approx(0.0048, abs=1e-15)
    timing = TimingTemplate(related_pin="TE_B", timing_type="three_state_enable", timing_sense="negative_unate")
    group = GroupTables(output="Z", timing=timing, slews=(0.1, 0.5), loads=(0.001, 0.01), tables={}, winners={})
    tables = CellTables(cell="sg13g2_ebufn_2", capacitance={"Z": {"rise_capacitance": 0.0048,
                                                                  "fall_capacitance": 0.0048}})
    assert index_2(group, "cell_rise", tables, {"Z"}) == pytest.approx((0.0058, 0.0148), abs=1e-12)


def test_a_pin_missing_at_one_neighbour_is_left_out():
    partial = record("typ_1p20V_125C", 1.3)
    partial["pins"] = []
    made = combine_records([0.2, 0.8], [record("typ_1p20V_25C", 1.0), partial], TYP_105, "case")
    assert made["pins"] == [] and made["failed"]["A-Y"] == ["not measured at every neighbour"]


def test_a_failure_at_a_neighbour_is_kept():
    failed = record("typ_1p20V_125C", 1.3)
    failed["pins"], failed["failed"] = [], {"A-Y": ["measure cr failed"]}
    made = combine_records([0.2, 0.8], [record("typ_1p20V_25C", 1.0), failed], TYP_105, "case")
    assert made["failed"]["A-Y"] == ["failed at neighbour typ_1p20V_125C: measure cr failed"]


def test_neighbours_on_other_grids_or_states_fail():
    other = record("b", 1.3)
    other["pins"][0]["loads"] = [0.001, 0.02]
    with pytest.raises(GenerateError, match="other grids"):
        combine_records([0.2, 0.8], [record("a", 1.0), other], TYP_105, "case")
    other = record("b", 1.3)
    other["pins"][0]["states"][0]["label"] = "elsewhere"
    with pytest.raises(GenerateError, match="other states"):
        combine_records([0.2, 0.8], [record("a", 1.0), other], TYP_105, "case")


def test_missing_or_garbled_points_fail(tmp_path):
    with pytest.raises(GenerateError, match="no measured points"):
        neighbour_record("sg13g2_inv_1", TYP_25, tmp_path)
    folder = tmp_path / "typ_1p20V_25C" / "points"
    folder.mkdir(parents=True)
    (folder / "sg13g2_inv_1.json").write_text("{ not json")
    with pytest.raises(GenerateError, match="garbled"):
        neighbour_record("sg13g2_inv_1", TYP_25, tmp_path)
    (folder / "sg13g2_inv_1.json").write_text(json.dumps({"cell": "sg13g2_inv_1", "corner": "typ_1p20V_125C"}))
    with pytest.raises(GenerateError, match="holds"):
        neighbour_record("sg13g2_inv_1", TYP_25, tmp_path)
    (folder / "sg13g2_inv_1.json").write_text(json.dumps({"cell": "sg13g2_inv_1", "corner": "typ_1p20V_25C"}))
    with pytest.raises(GenerateError, match="no pins"):
        neighbour_record("sg13g2_inv_1", TYP_25, tmp_path)


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def library(rise, extra_arc=False, name="typ_1p20V_105C", capacitance=0.003):
    """A two-cell library; rise gives inv_1's cell_rise rows, nand2_1's are fixed."""
    def table(kind, rows):
        return (f"        {kind} (delay) {{\n          index_1 (\"0.1, 0.5\");\n          index_2 (\"0.01, 0.05\");\n"
                f"          values (\"{rows[0][0]}, {rows[0][1]}\", \"{rows[1][0]}, {rows[1][1]}\");\n        }}\n")

    fixed = [[0.1, 0.2], [0.15, 0.3]]

    def timing(related, rows):
        return (f"      timing () {{\n        related_pin : \"{related}\";\n        timing_sense : negative_unate;\n"
                f"        timing_type : combinational;\n" + table("cell_rise", rows) + table("cell_fall", fixed)
                + table("rise_transition", fixed) + table("fall_transition", fixed) + "      }\n")

    nand = timing("A", fixed) + (timing("B", fixed) if extra_arc else "")
    return (f"library (sg13g2_stdcell_{name}) {{\n  comment : \"plinth-sheets, run case\";\n"
            "  capacitive_load_unit (1,pf);\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
            f"  operating_conditions (sg13g2_stdcell_{name}) {{\n    process : 1;\n    temperature : 105;\n"
            "    voltage : 1.2;\n  }\n"
            "  lu_table_template (delay) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.1, 0.5\");\n"
            "    index_2 (\"0.01, 0.05\");\n  }\n"
            f"  cell (sg13g2_inv_1) {{\n    area : 5;\n    pin (A) {{\n      direction : input;\n"
            f"      capacitance : {capacitance};\n    }}\n    pin (Y) {{\n      direction : output;\n"
            "      function : \"!A\";\n" + timing("A", rise) + "    }\n  }\n"
            "  cell (sg13g2_nand2_1) {\n    area : 7;\n    pin (A) {\n      direction : input;\n"
            "      capacitance : 0.003;\n    }\n    pin (B) {\n      direction : input;\n"
            "      capacitance : 0.003;\n    }\n    pin (Y) {\n      direction : output;\n"
            "      function : \"!(A&B)\";\n" + nand + "    }\n  }\n}\n")


DIRECT = [[0.1, 0.2], [0.15, 0.3]]


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_identical_libraries_pass(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    result = check(write(tmp_path, "generated.lib", library(DIRECT)), direct)
    assert result.passed and not result.misses
    assert len(result.entries[("combinational negative", "delay")]) == 16


def test_just_past_the_bound_in_percent_and_in_ps(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    # 0.3 ns: bound 5 % = 15 ps; 0.1 ns: bound 5 ps
    inside = check(write(tmp_path, "a.lib", library([[0.1, 0.2], [0.15, 0.3149]])), direct)
    past = check(write(tmp_path, "b.lib", library([[0.1, 0.2], [0.15, 0.3151]])), direct)
    assert inside.passed and not past.passed and len(past.misses) == 1
    # 0.03 ns: 5 % is 1.5 ps, so the 2 ps floor holds
    small = [[0.03, 0.2], [0.15, 0.3]]
    direct_small = write(tmp_path, "direct_small.lib", library(small))
    assert check(write(tmp_path, "c.lib", library([[0.0319, 0.2], [0.15, 0.3]])), direct_small).passed
    assert not check(write(tmp_path, "d.lib", library([[0.0321, 0.2], [0.15, 0.3]])), direct_small).passed


def test_worst_of_two_arcs_in_both_orders():
    big = Entry("sg13g2_inv_1", ("A", "Y", "combinational", ""), "cell_rise", 0.1, 0.01, 0.104, 0.1)
    small = Entry("sg13g2_nand2_1", ("A", "Y", "combinational", ""), "cell_rise", 0.1, 0.01, 0.102, 0.1)
    assert worst([big, small]) is big and worst([small, big]) is big
    assert worst([]) is None


def test_an_arc_only_the_generated_library_holds_fails(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    result = check(write(tmp_path, "generated.lib", library(DIRECT, extra_arc=True)), direct)
    assert not result.passed and any("lacks the arc" in item for item in result.extra)
    # the other way round it is listed, and the check still passes
    reverse = check(direct, write(tmp_path, "direct_more.lib", library(DIRECT, extra_arc=True)))
    assert reverse.passed and reverse.missing


def test_capacitance_past_five_percent_fails(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    assert check(write(tmp_path, "a.lib", library(DIRECT, capacitance=0.00314)), direct).passed
    assert not check(write(tmp_path, "b.lib", library(DIRECT, capacitance=0.00316)), direct).passed


def test_missing_garbled_or_other_corner_fails(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    with pytest.raises(CheckError, match="no such library"):
        check(tmp_path / "none.lib", direct)
    with pytest.raises(CheckError):
        check(write(tmp_path, "garbled.lib", library(DIRECT)[:400]), direct)
    other = library(DIRECT, name="typ_1p20V_85C").replace("temperature : 105", "temperature : 85")
    with pytest.raises(CheckError, match="is sg13g2_stdcell_typ_1p20V_85C"):
        check(write(tmp_path, "other.lib", other), direct)


def test_a_listed_miss_is_set_apart_and_a_stale_one_fails(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    missing = write(tmp_path, "miss.lib", library([[0.1, 0.2], [0.15, 0.32]]))
    listed = [("sg13g2_inv_1", "A-Y")]
    kept = check(missing, direct, listed)
    assert kept.passed and not kept.misses and worst(kept.listed[listed[0]]).share > 1
    stale = check(write(tmp_path, "fine.lib", library(DIRECT)), direct, listed)
    assert not stale.passed and stale.stale == listed
    absent = check(write(tmp_path, "fine.lib", library(DIRECT)), direct, [("sg13g2_inv_1", "B-Y")])
    assert not absent.passed and absent.stale == [("sg13g2_inv_1", "B-Y")]


def test_a_parabola_in_one_over_v_is_exact_by_hand():
    # value = 0.02 + 0.06 / V + 0.01 / V^2; at 1.65 V, 0.02 + 0.0363636 + 0.0036731
    law = [0.02 + 0.06 / v + 0.01 / v ** 2 for v in (1.20, 1.32, 1.50)]
    weights = inverse_voltage_weights(1.65, [1.20, 1.32, 1.50])
    assert weighted(weights, law) == pytest.approx(0.0600367309458, rel=1e-10)


# ----------------------------------------------------------------------
# Library description
# ----------------------------------------------------------------------

from plinth import config  # noqa: E402

MISS = ('[[generated_miss]]\nset = "case"\ncorner = "typ_1p20V_105C"\ncell = "sg13g2_inv_1"\narc = "A-Y"\n'
        'error = "+3 ps"\nrun = "case-run"\n')


@pytest.mark.parametrize("generate, entries, message", [
    ('["typ_1p20V_105C"]', MISS, None),
    ('["typ_1p20V_105C", "typ_1p20V_105C"]', "", "listed twice"),
    ('["typ_1p20V_nokit"]', "", "unknown corner"),
    ('["typ_1p20V_85C"]', MISS, "does not generate typ_1p20V_105C"),
    ('["typ_1p20V_105C"]', MISS + MISS, "is listed twice in set case"),
    ('["typ_1p20V_105C"]', MISS.replace('run = "case-run"\n', ""), "no run"),
    ('["typ_1p20V_105C"]', MISS + 'colour = "red"\n', "unknown keys colour")])
def test_sets_generate_and_verdicts_of_misses(tmp_path, generate, entries, message):
    text = config.SHEET.read_text()
    text = text.split("# Grids written by plinth refine")[0]
    text = re.sub(r"\[\[generated_miss\]\]\n(\w+ *= *.*\n)*", "", text)
    path = tmp_path / "sheet.toml"
    path.write_text(text + "\n" + f'[set.case]\ncells = ["sg13g2_inv_1"]\ncorners = ["typ_1p20V_25C"]\n'
                    f"generate = {generate}\n" + entries)
    if message is None:
        library = config.load(path)
        assert library.generated_misses[("case", "sg13g2_inv_1", "typ_1p20V_105C")]["A-Y"].startswith(
            "generation misses the unseen-point bound by +3 ps")
    else:
        with pytest.raises(config.ConfigError, match=message):
            config.load(path)


def test_committed_sets_generate_the_corners_of_the_issue():
    library = config.load()
    assert library.set("ci")["generate"] == ["typ_1p20V_105C", "fast_1p65V_m40C"]
    full = library.set("full")["generate"]
    assert sorted({library.corner(c).temp for c in full if c.startswith("typ")}) == [0, 85, 105]
    assert sorted({library.corner(c).vdd for c in full if c.startswith("typ")}) == [1.08, 1.20, 1.32, 1.50]
    assert set(full) <= set(library.set("full")["corners"])


# ----------------------------------------------------------------------
# Recipes in any listing
# ----------------------------------------------------------------------

def test_inverse_recipe_weights_follow_their_neighbours():
    # value = 0.02 + 0.06 / V + 0.01 / V^2; at 1.65 V, 0.0600367
    for available in (FAST + [FAST_TARGET], list(reversed(FAST))):
        made = recipe(FAST_TARGET, available)
        values = [0.02 + 0.06 / c.vdd + 0.01 / c.vdd ** 2 for c in made.neighbours]
        assert made.method == INVERSE
        assert weighted(made.weights, values) == pytest.approx(0.0600367309458, rel=1e-10)


def test_quadratic_recipe_weights_follow_their_neighbours():
    # value = T^2; at 85 C, 7225
    made = recipe(corner("typ_1p20V_85C", 1.20, 85, generated=True), [TYP_125, TYP_M40, TYP_25])
    assert made.method == QUADRATIC
    assert weighted(made.weights, [c.temp ** 2 for c in made.neighbours]) == pytest.approx(7225, rel=1e-12)


def test_quadratic_takes_the_three_nearest_of_four_in_either_listing():
    colder = corner("typ_1p20V_m55C", 1.20, -55)
    target = corner("typ_1p20V_85C", 1.20, 85, generated=True)
    for available in ([colder, TYP_M40, TYP_25, TYP_125], [TYP_125, TYP_25, TYP_M40, colder]):
        assert [c.temp for c in recipe(target, available).neighbours] == [-40, 25, 125]


def test_a_generated_corner_never_serves_as_a_neighbour():
    # typ_1p20V_105C, characterised directly for its check, keeps its generated flag
    made = recipe(corner("typ_1p20V_85C", 1.20, 85, generated=True), [TYP_25, TYP_125, TYP_105])
    assert made.method == LINEAR and [c.name for c in made.neighbours] == ["typ_1p20V_25C", "typ_1p20V_125C"]


# ----------------------------------------------------------------------
# Check cases
# ----------------------------------------------------------------------

ARC = ("A", "Y", "combinational", "")


def test_exactly_at_the_bound_passes(tmp_path):
    # 12 ps against 10 ps is the 2 ps floor itself, and these two values give a share of exactly 1
    assert Entry("sg13g2_inv_1", ARC, "cell_rise", 0.1, 0.01, 0.012, 0.010).share == 1.0
    direct = write(tmp_path, "direct.lib", library([[0.010, 0.2], [0.15, 0.3]]))
    assert check(write(tmp_path, "at.lib", library([[0.012, 0.2], [0.15, 0.3]])), direct).passed


def in_picoseconds(text):
    """The same library in ps and fF."""
    def scaled(values):
        return ", ".join(f"{float(v) * 1000:g}" for v in values.split(","))

    text = text.replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    text = re.sub(r'"([0-9., ]+)"', lambda m: f'"{scaled(m.group(1))}"', text)
    return re.sub(r"capacitance : ([0-9.]+);", lambda m: f"capacitance : {float(m.group(1)) * 1000:g};", text)


def test_ps_and_ff_libraries_give_the_same_entries(tmp_path):
    # 0.3151 ns against 0.3 ns is 15.1 ps, whatever the library's units
    for name, convert in (("ns", str), ("ps", in_picoseconds)):
        folder = tmp_path / name
        folder.mkdir()
        direct = write(folder, "direct.lib", convert(library(DIRECT)))
        result = check(write(folder, "generated.lib", convert(library([[0.1, 0.2], [0.15, 0.3151]]))), direct)
        top = worst(result.misses)
        assert (top.slew, top.load, top.generated, top.direct) == pytest.approx((0.5, 0.05, 0.3151, 0.3), rel=1e-9)
        assert top.difference_ps == pytest.approx(15.1, rel=1e-6)
        assert result.entries[("pin capacitance", "capacitance")][0].direct == pytest.approx(0.003, rel=1e-9)


def test_a_miss_lands_in_its_class_and_its_place(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    result = check(write(tmp_path, "generated.lib", library([[0.1, 0.2], [0.15, 0.3151]])), direct)
    assert [e.where() for e in result.misses] == ["sg13g2_inv_1 A to Y combinational cell_rise at 0.5 ns and 0.05 pF"]
    assert result.misses[0] in result.entries[("combinational negative", "delay")]


def test_a_cell_only_the_generated_library_holds_fails(tmp_path):
    text = library(DIRECT)
    lacking = text[:text.index("  cell (sg13g2_nand2_1)")] + text[text.rindex("}"):]
    result = check(write(tmp_path, "generated.lib", text), write(tmp_path, "direct.lib", lacking))
    assert not result.passed and any("lacks the cell" in item for item in result.extra)


def test_a_cell_left_out_needs_a_reason_from_generation(tmp_path):
    text = library(DIRECT)
    lacking = text[:text.index("  cell (sg13g2_nand2_1)")] + text[text.rindex("}"):]
    result = check(write(tmp_path, "generated.lib", lacking), write(tmp_path, "direct.lib", text))
    assert result.missing == [("sg13g2_nand2_1", None)]
    result.explain({})
    assert not result.passed and result.unexplained == [("sg13g2_nand2_1", None)]
    result.explain({"sg13g2_nand2_1": "A-Y: listed miss"})
    assert result.passed


def test_libraries_on_other_grids_fail(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    other = library(DIRECT).replace('index_2 ("0.01, 0.05");\n          values', 'index_2 ("0.01, 0.06");\n'
                                    '          values', 1)
    result = check(write(tmp_path, "generated.lib", other), direct)
    assert result.problems and not result.passed


def test_fall_capacitance_just_past_five_percent_fails(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    edges = "capacitance : 0.003;\n      rise_capacitance : 0.003;\n      fall_capacitance : {};"
    for fall, passes in ((0.00314, True), (0.00316, False)):
        text = library(DIRECT).replace("capacitance : 0.003;", edges.format(fall), 1)
        assert check(write(tmp_path, f"{fall}.lib", text), direct).passed == passes


def test_a_check_of_no_entry_fails():
    from plinth.products.corner_check import Result, lines
    empty = Result(generated="generated.lib", direct="direct.lib")
    assert not empty.passed and lines("typ_1p20V_105C", empty)[-1] == "typ_1p20V_105C: FAILED, no entry to check"


def test_a_value_that_is_no_number_fails_in_either_order(tmp_path):
    direct = write(tmp_path, "direct.lib", library(DIRECT))
    assert not check(write(tmp_path, "nan.lib", library([[0.1, 0.2], [0.15, "nan"]])), direct).passed
    garbled = Entry("sg13g2_inv_1", ARC, "cell_rise", 0.1, 0.01, float("nan"), 0.1)
    large = Entry("sg13g2_nand2_1", ARC, "cell_rise", 0.1, 0.01, 0.2, 0.1)
    assert worst([garbled, large]) is garbled and worst([large, garbled]) is garbled


def test_a_tie_goes_to_the_first_place_in_either_order():
    first = Entry("sg13g2_inv_1", ARC, "cell_rise", 0.1, 0.01, 0.104, 0.1)
    second = Entry("sg13g2_nand2_1", ARC, "cell_rise", 0.1, 0.01, 0.104, 0.1)
    assert worst([first, second]) is first and worst([second, first]) is first


# ----------------------------------------------------------------------
# Cells and arcs left out
# ----------------------------------------------------------------------

from types import SimpleNamespace  # noqa: E402

from plinth.characterise.plan import plan_cell  # noqa: E402
from plinth.liberty.reader import read_template  # noqa: E402
from plinth.products import generate as generation  # noqa: E402
from plinth.products.generate import Recipe, generate_cell  # noqa: E402

CASES      = config.ROOT / "tests" / "cases"
LINEAR_105 = Recipe(TYP_105, LINEAR, [TYP_25, TYP_125], [0.2, 0.8])


def points(plan, corner_name, scale):
    """Measured points of a plan's every arc and input at one neighbour."""
    pins = []
    for pin in plan.pins:
        rows = [[scale * (0.1 + 0.01 * i + 0.02 * j) for j in range(len(pin.loads))] for i in range(len(pin.slews))]
        pins.append({"output": pin.output, "related": pin.related, "kind": pin.kind, "slews": list(pin.slews),
                     "loads": list(pin.loads),
                     "states": [{"side": s.side, "sense": s.sense, "level": s.level, "label": s.label(),
                                 "tables": {name: rows for name in TABLES}} for s in pin.states]})
    capacitance = {name: {"rise": 0.003 * scale, "fall": 0.002 * scale,
                          "cases": [{"label": "all", "rise": 0.003 * scale, "fall": 0.002 * scale}]}
                   for name in list(plan.inputs) + list(plan.off_states)}
    return {"cell": plan.cell, "corner": corner_name, "vdd": 1.2, "temp": 25, "run": "case", "pins": pins,
            "capacitance": capacitance, "failed": {}, "reruns": {}}


def sheets_of(folder, plan):
    for neighbour, scale in ((TYP_25, 1.0), (TYP_125, 1.3)):
        points_folder = folder / neighbour.name / "points"
        points_folder.mkdir(parents=True, exist_ok=True)
        (points_folder / f"{plan.cell}.json").write_text(json.dumps(points(plan, neighbour.name, scale)))
    return folder


def nor2():
    return plan_cell(read_template(CASES / "small.lib").cell("case_nor2"))


def arcs_of(tables):
    return {(group.timing.related_pin, group.output) for group in tables.groups}


def test_an_arc_left_out_at_a_neighbour_is_left_out(tmp_path):
    plan = nor2()
    verdict = SimpleNamespace(left_out={("case_nor2", "typ_1p20V_125C"): {"A-Y": "refine verdict"}})
    tables, _ = generate_cell(plan, LINEAR_105, sheets_of(tmp_path, plan), verdict, None, "case")
    assert tables.left_out["A-Y"] == ["left out at neighbour typ_1p20V_125C: refine verdict"]
    assert arcs_of(tables) == {("B", "Y")}


def test_an_arc_the_direct_library_leaves_out_is_left_out(tmp_path):
    plan = nor2()
    summary = {"corners": {"typ_1p20V_105C": {"left_out": {"case_nor2 B-Y": "missed the bound"}}}}
    tables, _ = generate_cell(plan, LINEAR_105, sheets_of(tmp_path, plan), SimpleNamespace(left_out={}), summary,
                              "case")
    assert "B-Y" in tables.left_out and arcs_of(tables) == {("A", "Y")}


def corner_run(tmp_path, monkeypatch, cell, misses, screened=True):
    # the writer is stubbed; small.lib and ebufn.lib serve as kit and template
    base = read_template(CASES / ("ebufn.lib" if cell == "case_ebufn" else "small.lib"))
    sheets = sheets_of(tmp_path / "sheets", plan_cell(base.cell(cell)))
    monkeypatch.setattr("plinth.liberty.writer.write", lambda *args, **options: None)
    monkeypatch.setattr(generation, "run_summary", lambda folder: None)
    library = SimpleNamespace(corners={c.name: c for c in (TYP_25, TYP_125, TYP_105)}, grids=None, left_out={})
    return generation.generate_corner(library, TYP_105, [cell], base, base, sheets, tmp_path / "out", "case",
                                      misses, screened)


def test_a_listed_miss_leaves_its_cell_out_and_the_unscreened_copy_keeps_it(tmp_path, monkeypatch):
    misses = {"case_nor2": {"A-Y": "generation misses the bound"}}
    screened = corner_run(tmp_path, monkeypatch, "case_nor2", misses)
    assert screened.cells == [] and "A-Y: generation misses the bound" in screened.left_out["case_nor2"]
    whole = corner_run(tmp_path, monkeypatch, "case_nor2", misses, screened=False)
    assert [t.cell for t in whole.cells] == ["case_nor2"] and not whole.left_out


def test_a_disable_miss_leaves_only_its_arc_out(tmp_path, monkeypatch):
    made = corner_run(tmp_path, monkeypatch, "case_ebufn", {"case_ebufn": {"TE_B-Z-disable": "misses"}})
    assert [t.cell for t in made.cells] == ["case_ebufn"]
    assert made.left_out == {"case_ebufn TE_B-Z-disable": "misses"}


# ----------------------------------------------------------------------
# Run and reports
# ----------------------------------------------------------------------

from plinth import full, generated as run  # noqa: E402
from plinth.generated import corner_report  # noqa: E402
from plinth.products.corner_check import Result  # noqa: E402
from plinth.products.generate import Generated  # noqa: E402
from plinth.report import generated_lines as ci_lines  # noqa: E402


def failing_result():
    result = Result(generated="generated.lib", direct="direct.lib")
    result.entries[("combinational negative", "delay")] = [Entry("sg13g2_inv_1", ARC, "cell_rise", 0.1, 0.01,
                                                                 0.12, 0.1)]
    return result


def run_with(tmp_path, monkeypatch, result, direct=True):
    """plinth generate on one corner, every step but the check's verdict stubbed."""
    sets = {"ci": {"cells": ["sg13g2_inv_1"], "generate": ["typ_1p20V_105C"]}}
    library = SimpleNamespace(set=sets.get, corner=lambda name: TYP_105, template="case", generated_misses={})
    liberty = tmp_path / "out" / TYP_105.name / "generated.lib"
    liberty.parent.mkdir(parents=True)
    liberty.write_text("library")
    made = Generated(corner=TYP_105, recipe=LINEAR_105, cells=[SimpleNamespace(cell="sg13g2_inv_1")], left_out={},
                     liberty=liberty, cpu_s=0.1)
    for name, stub in (("read_template", lambda path: None), ("corner_template", lambda *args: None),
                       ("generate_corner", lambda *args, **options: made),
                       ("write_corner_models", lambda *args: ([], None)),
                       ("plot_corner_tables", lambda *args: {"count": 1, "folder": None, "error": None}),
                       ("sweep_section", lambda corner, folder: (["swept"], True)), ("shown", str),
                       ("run_summary", lambda folder: {"run": "case-sheet", "corners": {}}),
                       ("check", lambda *args: result)):
        monkeypatch.setattr(run, name, stub)
    monkeypatch.setattr(run.config, "load", lambda: library)
    monkeypatch.setattr(run.kit, "shipped_liberty", lambda name: name)
    if direct:
        folder = tmp_path / "sheets" / TYP_105.name
        folder.mkdir(parents=True)
        (folder / f"sg13g2_stdcell_{TYP_105.name}.lib").write_text("library")
    return run.generate("ci", sheets=tmp_path / "sheets", out=tmp_path / "out")


def test_a_failed_check_fails_the_run(tmp_path, monkeypatch):
    records, failed = run_with(tmp_path, monkeypatch, failing_result())
    assert failed and records["typ_1p20V_105C"]["check"]["passed"] is False


def test_a_corner_without_its_direct_library_fails_the_run(tmp_path, monkeypatch):
    records, failed = run_with(tmp_path, monkeypatch, failing_result(), direct=False)
    assert failed and "no direct library" in records["typ_1p20V_105C"]["check"]["error"]


STALE = {"rows": [], "passed": False, "misses": 0, "extra": [], "missing": [], "problems": [], "listed": [],
         "unexplained": [], "unscreened": "unscreened.lib", "stale": ["sg13g2_inv_1 A-Y"]}


def test_a_stale_verdict_is_in_both_reports():
    text = "\n".join(ci_lines({"run": "case", "corners": {"typ_1p20V_105C": {"method": LINEAR, "check": STALE}}},
                              {}))
    assert "At typ_1p20V_105C the check FAILED. The verdict on sg13g2_inv_1 A-Y is stale" in text
    record = {"run": "case", "command": "plinth generate", "liberty": None, "written": [], "left_out": {},
              "direct_run": "case", "cpu_s": 1.0, "direct_cpu_s": None, "check": STALE}
    text = corner_report(SimpleNamespace(corner=TYP_105, recipe=LINEAR_105), record, [])
    assert "sg13g2_inv_1 A-Y is listed as a miss of generation, yet it now passes" in text


def test_full_report_of_a_corner_with_no_entry_fails_in_its_row():
    rows = [{"class": klass, "kind": kind, "entries": 0, "misses": 0, "worst": None}
            for klass, kind in full.SHARE_CLASSES]
    record = {"run": "case", "method": LINEAR, "flags": [], "cpu_s": 0.5, "direct_cpu_s": 100.0,
              "check": {"rows": rows, "passed": False, "listed": []}}
    text = "\n".join(full.generated_lines({"typ_1p20V_105C": record}, {}, {"run": "case-full"}))
    assert "| FAILED |" in text and "no entry was checked, which fails the check" in text


def test_every_committed_miss_stands_in_the_pending_list():
    from plinth.pending import read
    rows = read(config.ROOT / "signoff" / "pending")
    library = config.load()
    assert library.generated_misses
    for (set_name, cell, corner_name), arcs in library.generated_misses.items():
        named = [row for row in rows if cell in row.key and corner_name in row.key]
        assert named, f"{cell} at {corner_name} of set {set_name} is left out with no pending row"
        for arc in arcs:
            assert any(arc in row.reason for row in named), f"{cell} {arc} at {corner_name}"
