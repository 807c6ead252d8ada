# ----------------------------------------------------------------------
# test_inversion.py
# Flip voltages, sweep deck, second simulation, saved sweep
# ----------------------------------------------------------------------

import json
import re
import shutil

import pytest

from plinth import config, kit
from plinth.characterise.jobs import thresholds
from plinth.characterise.plan import DISABLE, ENABLE, plan_cell
from plinth.liberty.reader import read_template
from plinth.products import inversion
from plinth.products.compare import read_library
from plinth.products.inversion import (VOLTAGES, InversionError, coinciding, flip_text, flips, load, pair_flips,
                                       render_sweep, report_lines, second_simulation, slowest, worst_entry)

SAMPLE = config.ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"
TYP    = "typ_1p20V_25C"
AT_1P2 = VOLTAGES.index(1.2)


@pytest.fixture(scope="module")
def base():
    return read_template(kit.shipped_liberty(config.load().template))


def pin_plan(base, cell, kind=None, related=None):
    plan = plan_cell(base.cell(cell), config.load().grids)
    return next(p for p in plan.pins if (kind is None or p.kind == kind) and (related is None or p.related == related))


# ----------------------------------------------------------------------
# Flip voltages
# ----------------------------------------------------------------------

def test_crossing_interpolated_between_its_two_voltages():
    # difference -0.1, -0.04, +0.02, +0.08: zero two thirds of the way from 0.85 to 0.90 V
    found = flips([0.80, 0.85, 0.90, 0.95], [1.0, 1.0, 1.0, 1.0], [0.90, 0.96, 1.02, 1.08])
    assert found == [pytest.approx(0.85 + 0.05 * 0.04 / 0.06)]
    assert found[0] == pytest.approx(0.883333, abs=1e-6)


def test_no_crossing_says_so_with_its_sign():
    hot, cold = [1.1, 1.2, 1.3], [1.0, 1.1, 1.2]
    assert flips([0.8, 0.85, 0.9], cold, hot) == []
    entry = pair_flips([0.8, 0.85, 0.9], {-40: cold, 25: hot, 125: hot})["-40/25"]
    assert entry == {"voltages": [], "low": 1, "high": 1}
    assert flip_text(entry, VOLTAGES) == "no flip between 0.80 and 1.65 V, slower when hot throughout"


def test_two_crossings_both_found():
    # difference +0.2, -0.2, -0.1, +0.1: zero at 0.825 and at 0.925 V
    found = flips([0.80, 0.85, 0.90, 0.95], [0.0] * 4, [0.2, -0.2, -0.1, 0.1])
    assert found == [pytest.approx(0.825), pytest.approx(0.925)]


def test_zero_at_a_sweep_point_is_one_crossing_and_a_touch_none():
    assert flips([0.8, 0.85, 0.9], [0, 0, 0], [-1, 0, 1]) == [0.85]
    assert flips([0.8, 0.85, 0.9], [0, 0, 0], [1, 0, 1]) == []


@pytest.mark.parametrize("first, second, message", [
    ([1, 2, 3], [1, 2], "holds 2 values for 3 voltages"),
    ([1, 2], [1, 2, 3], "holds 2 values for 3 voltages"),
    ([1, float("nan"), 3], [1, 2, 3], "not a finite number"),
])
def test_unequal_or_garbled_curves_fail(first, second, message):
    with pytest.raises(InversionError, match=message):
        flips([0.8, 0.85, 0.9], first, second)


def test_voltages_must_increase():
    with pytest.raises(InversionError, match="do not increase"):
        flips([0.8, 0.9, 0.85], [1, 1, 1], [1, 1, 1])


def test_missing_temperature_fails():
    with pytest.raises(InversionError, match="no delays at 125 C for the pair 25 and 125 C"):
        pair_flips([0.8, 0.85], {-40: [1, 2], 25: [1, 2]})


# ----------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------

@pytest.mark.parametrize("candidates", [[("A", 0.210), ("B", 0.215)], [("B", 0.215), ("A", 0.210)]])
def test_slowest_state_in_both_orders(candidates):
    assert slowest(candidates) == (0.215, "B")


def test_slowest_of_nothing_fails():
    with pytest.raises(InversionError, match="no side state"):
        slowest([])


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_deck_holds_every_voltage_and_its_thresholds(base):
    plan = pin_plan(base, "sg13g2_inv_1")
    ports, _ = kit.subckt("sg13g2_inv_1")
    deck = render_sweep("sg13g2_inv_1", ports, plan, "mos_tt", -40, thresholds(base), "test")
    assert len(VOLTAGES) == 18 and VOLTAGES[0] == 0.8 and VOLTAGES[-1] == 1.65
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp -40" in deck and "set num_threads=1" in deck
    assert "CLOAD Y 0 0.0234p" in deck
    for vdd in VOLTAGES:
        assert f"alter VDD dc = {vdd:g}\n" in deck
        mid, lower, upper = f"{0.5 * vdd:.6g}", f"{0.2 * vdd:.6g}", f"{0.8 * vdd:.6g}"
        assert f"trig v(A) val={mid} rise=1" in deck and f"targ v(Y) val={mid} fall=1" in deck
        assert f"trig v(Y) val={lower} rise=1" in deck and f"targ v(Y) val={upper} rise=1" in deck
        # each edge from the level it leaves at the operating point
        assert f"[ 0 0 2e-11 0 5.69e-10 {vdd:g} ]" in deck
        assert f"[ 0 {vdd:g} 2e-11 {vdd:g} 5.69e-10 0 ]" in deck
    # the slew in ns is the same at every voltage: 0.3294 ns over 60 % of the swing, two edges a point
    assert deck.count("let t_edge_end = t_edge + 5.49e-10") == 2 * (18 + 1)
    assert deck.count("tran $t_step $t_stop") == 2 * (18 + 1)
    assert deck.count("@point ") == 18 and deck.count("@scout ") == 1


def test_enable_deck_holds_the_output_at_the_other_rail(base):
    plan = pin_plan(base, "sg13g2_ebufn_2", kind=ENABLE)
    ports, _ = kit.subckt("sg13g2_ebufn_2")
    deck = render_sweep("sg13g2_ebufn_2", ports, plan, "mos_ff", 125, thresholds(base), "test")
    levels = {plan.states.index(s): s.level for s in plan.states}
    assert sorted(levels.values()) == [0, 1]
    for vdd in (0.8, 1.65):
        for index, level in levels.items():
            block = deck.split(f"* ---- point v{VOLTAGES.index(vdd):02d}_s{index}:")[1].split("@done")[0]
            # driven high it starts low, driven low it starts high
            assert f"alter VHOLD dc = {0 if level else vdd:g}\n" in block
            # off and held from the operating point, let go at the edge
            assert re.search(rf"alter @VTE_B\[pwl\] = \[ 0 {vdd:g} 2e-11 {vdd:g} \S+ 0 \]", block)
            assert "alter @VCLOSED[pwl] = [ 0 1 $t_release 1 $t_open 0 ]" in block
            assert f"val={0.5 * vdd:g} {'rise' if level else 'fall'}=1 td=$t_edge" in block


def test_disable_arc_has_no_sweep_deck(base):
    plan = pin_plan(base, "sg13g2_ebufn_2", kind=DISABLE)
    ports, _ = kit.subckt("sg13g2_ebufn_2")
    with pytest.raises(InversionError, match="not a 50 % crossing"):
        render_sweep("sg13g2_ebufn_2", ports, plan, "mos_tt", 25, thresholds(base), "test")


def test_point_rerun_alone_is_scouted(base):
    plan = pin_plan(base, "sg13g2_inv_1")
    ports, _ = kit.subckt("sg13g2_inv_1")
    deck = render_sweep("sg13g2_inv_1", ports, plan, "mos_tt", 25, thresholds(base), "test", only=["v03_s0"],
                        fallback=True)
    assert deck.count("@point ") == 1 and "@scout v03_s0" in deck and ".option method=gear" in deck
    assert "$size_v04_s0" not in deck


# ----------------------------------------------------------------------
# Second simulation against a written library
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def sample_sheets(tmp_path_factory):
    sheets = tmp_path_factory.mktemp("sheets")
    (sheets / TYP).mkdir()
    shutil.copy(SAMPLE, sheets / TYP / f"sg13g2_stdcell_{TYP}.lib")
    return sheets


def entry_of(position, table="cell_rise"):
    """The sample's inv_1 entry (ps) at a grid position, with its slew and load."""
    slews, loads, rows = read_library(SAMPLE).arcs["sg13g2_inv_1"][("A", "Y", "combinational", "")][table]
    i, j = position
    return rows[i][j] * 1e3, slews[i], loads[j]


def curve(delay_ps, slew, load, table="cell_rise", when=None):
    delays = [0.5] * len(VOLTAGES)
    delays[AT_1P2] = delay_ps / 1e3
    return {"cell": "sg13g2_inv_1", "related": "A", "output": "Y", "kind": "combinational", "arc": "A-Y",
            "when": when, "table": table, "edge": table.removeprefix("cell_"), "slew": slew, "load": load,
            "delays": {"-40": delays, "25": delays, "125": delays}}


def typical():
    return [(config.load().corner(TYP), AT_1P2)]


@pytest.mark.parametrize("position, scale, passed", [
    ((6, 6), 1.0499, True), ((6, 6), 1.0501, False), ((6, 6), 0.9501, True), ((6, 6), 0.9499, False),
])
def test_percent_bound_just_past_fails(sample_sheets, position, scale, passed):
    reference, slew, load = entry_of(position)
    assert reference > 40
    check = second_simulation([curve(reference * scale, slew, load)], typical(), sample_sheets)
    assert check["ran"] and check["passed"] is passed


@pytest.mark.parametrize("offset, passed", [(1.99, True), (2.01, False), (-2.01, False)])
def test_picosecond_floor_just_past_fails(sample_sheets, offset, passed):
    reference, slew, load = entry_of((0, 0))
    assert reference < 40
    check = second_simulation([curve(reference + offset, slew, load)], typical(), sample_sheets)
    assert check["ran"] and check["passed"] is passed
    assert check["worst"]["difference_ps"] == pytest.approx(offset)


def test_when_arcs_are_not_set_beside_the_default_tables(sample_sheets):
    reference, slew, load = entry_of((6, 6))
    check = second_simulation([curve(reference * 2, slew, load, when="B")], typical(), sample_sheets)
    assert check["entries"] == [] and not check["passed"]


def test_point_off_the_grid_fails(sample_sheets):
    reference, slew, load = entry_of((6, 6))
    check = second_simulation([curve(reference, slew, load * 1.01)], typical(), sample_sheets)
    assert check["ran"] and not check["passed"] and "not a point of its grid" in check["errors"][0]


def test_missing_library_is_no_pass(tmp_path):
    reference, slew, load = entry_of((6, 6))
    check = second_simulation([curve(reference, slew, load)], typical(), tmp_path)
    assert not check["ran"] and not check["passed"]
    assert f"no Liberty file of {TYP}" in check["reason"]
    assert "not compared" in inversion.check_sentence(check) and "no pass" in inversion.check_sentence(check)


def test_garbled_library_fails(tmp_path):
    (tmp_path / TYP).mkdir()
    (tmp_path / TYP / f"sg13g2_stdcell_{TYP}.lib").write_text("library (x) { cell ( }")
    reference, slew, load = entry_of((6, 6))
    check = second_simulation([curve(reference, slew, load)], typical(), tmp_path)
    assert check["ran"] and not check["passed"] and check["errors"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_entry_in_both_orders(order):
    entries = [{"difference_ps": 3.0, "allowance_ps": 10.0}, {"difference_ps": -1.5, "allowance_ps": 2.0}]
    chosen = [entries[i] for i in order]
    assert worst_entry(chosen) is entries[1]


def test_coinciding_corners_of_the_ci_set():
    library = config.load()
    corners = library.set("ci")["corners"]
    typical_names = {corner.name for corner, _ in coinciding(library, corners, "mos_tt")}
    fast_names = {corner.name for corner, _ in coinciding(library, corners, "mos_ff")}
    assert {"typ_1p20V_25C", "typ_1p50V_25C", "typ_1p20V_125C"} <= typical_names
    assert {"fast_1p20V_m40C", "fast_1p50V_m40C", "fast_1p65V_m40C"} <= fast_names
    # 1.32 V lies between the sweep's 1.30 and 1.35 V, and 105 C is no sweep temperature
    assert "fast_1p32V_m40C" not in fast_names and "typ_1p20V_105C" not in typical_names
    assert not any(name.startswith("slow") for name in typical_names | fast_names)


# ----------------------------------------------------------------------
# Saved sweep
# ----------------------------------------------------------------------

def test_missing_sweep_fails_to_load(tmp_path):
    with pytest.raises(InversionError, match="no inversion sweep of mos_tt"):
        load("mos_tt", tmp_path)


@pytest.mark.parametrize("text, message", [
    ("{\"models\": \"mos_tt\", ", "not a sweep record"),
    ("[1, 2]", "not a sweep record"),
    (json.dumps({"models": "mos_tt", "run": "x"}), "no voltages"),
])
def test_garbled_sweep_fails_to_load(tmp_path, text, message):
    (tmp_path / "mos_tt").mkdir()
    (tmp_path / "mos_tt" / "sweep.json").write_text(text)
    with pytest.raises(InversionError, match=message):
        load("mos_tt", tmp_path)


# ----------------------------------------------------------------------
# A real sweep: inv_1 on mos_tt, its check against the sample library
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def swept(tmp_path_factory, sample_sheets):
    folder = tmp_path_factory.mktemp("inversion")
    records = inversion.sweep("ci", workers=2, out=folder / "out", sheets=sample_sheets, cells=["sg13g2_inv_1"],
                              models=["mos_tt"], runs=folder / "runs")
    return folder, records["mos_tt"]


def test_real_sweep_measures_every_point(swept):
    _, record = swept
    assert not record["failed"]
    assert [c["table"] for c in record["arcs"]] == ["cell_rise", "cell_fall"]
    # three temperatures, every voltage and one scout, a transient for each input edge
    assert record["transients"] == 3 * (len(VOLTAGES) + 1) * 2
    for curve_ in record["arcs"]:
        for temp in ("-40", "25", "125"):
            delays = curve_["delays"][temp]
            # delay falls as the supply rises
            assert all(b < a for a, b in zip(delays, delays[1:])), (curve_["table"], temp)


def test_real_sweep_meets_the_sample_library(swept):
    _, record = swept
    check = record["check"]
    assert check["ran"] and check["passed"], check
    assert [c["corner"] for c in check["corners"]] == [TYP] and len(check["entries"]) == 2
    assert {m["corner"] for m in check["missing"]} >= {"typ_1p20V_125C"}


def test_real_sweep_saved_and_reported(swept):
    folder, record = swept
    saved = load("mos_tt", folder / "out")
    assert saved["run"] == record["run"] and saved["arcs"] == json.loads(json.dumps(record["arcs"]))
    assert (folder / "out" / "mos_tt" / "inversion.png").stat().st_size > 0
    rows = (folder / "out" / "mos_tt" / "inversion.csv").read_text().splitlines()
    assert rows[0] == "cell,arc,when,edge,pair,flips_V,at_0p80V,at_1p65V" and len(rows) == 1 + 2 * 3
    text = "\n".join(report_lines(saved, config.load().corner("typ_1p20V_105C")))
    assert "| Cell | Arc | Edge | -40 and 25 C | 25 and 125 C | -40 and 125 C |" in text
    assert record["run"] in text and "inversion.png" in text and "The comparison passed." in text
    assert "| sg13g2_inv_1 | A to Y | rise |" in text and "TE_B" not in text
    with pytest.raises(InversionError, match="takes mos_ff"):
        report_lines(saved, config.load().corner("fast_1p65V_m40C"))


def test_disable_arc_left_out_with_its_reason(base, swept):
    _, record = swept
    plans, left_out = inversion.cell_plans(["sg13g2_ebufn_2"], base, config.load().grids)
    assert [entry["arc"] for entry in left_out] == ["TE_B-Z-disable"]
    assert {p.kind for p in plans["sg13g2_ebufn_2"].pins} == {"combinational", ENABLE, DISABLE}
    text = "\n".join(report_lines(dict(record, left_out=left_out), config.load().corner("typ_1p20V_105C")))
    assert "The sweep leaves out the disable arc of sg13g2_ebufn_2, because" in text
    assert "not a 50 % crossing of the output" in text
