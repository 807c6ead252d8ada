# ----------------------------------------------------------------------
# test_pincheck.py
# Pin capacitance check: limits, order, inputs, pending rows
# ----------------------------------------------------------------------

import fnmatch
import json
import shutil
import subprocess
import tomllib

import pytest

from plinth import config, kit
from plinth.characterise.effective import MEASURES
from plinth.characterise.plan import plan_cell
from plinth.config import Conditions, Corner
from plinth.liberty.reader import read_template
from plinth.pending import gate, read
from plinth.run import JobResult
from plinth.studies import pincheck
from plinth.studies.pincheck import MEAN, Comparison, PinError

CORNER  = "typ_1p20V_25C"
RUN     = "20261221T000000Z-ci"
CONFIGS = ("signoff/sg13g2.toml", "signoff/sg13g2-full.toml")
CONDITIONS = Conditions(slew=0.3294, load=0.0234)


def compared(ratio, pin="A", cell="sg13g2_inv_1", state="-", corner=CORNER):
    return Comparison(corner, cell, pin, state, "rise", 0.003 * ratio, 0.003)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ratio, listed", [(1.051, True), (1.049, False), (0.949, True), (0.951, False)])
def test_five_percent_listing(ratio, listed):
    _, found, failures = pincheck.verdict([compared(ratio)], [])
    assert bool(found) == listed
    assert failures == []


@pytest.mark.parametrize("ratio, fails", [(1.36, True), (1.34, False), (1 / 1.36, True), (1 / 1.34, False)])
def test_factor_of_one_point_three_five(ratio, fails):
    _, found, failures = pincheck.verdict([compared(ratio)], [])
    assert found
    assert bool(failures) == fails


def test_worst_of_two_pins_in_both_orders():
    first, second = compared(1.03, pin="A"), compared(0.94, pin="B")
    for comparisons in ([first, second], [second, first]):
        worst_of, listed, _ = pincheck.verdict(comparisons, [])
        assert pincheck.worst(comparisons).pin == "B"
        assert list(listed) == ["sg13g2_inv_1/B"]
        assert worst_of["sg13g2_inv_1/A"].ratio == pytest.approx(1.03)


def test_worst_of_one_pin_over_corners_in_both_orders():
    typical = compared(1.03, corner="typ_1p20V_25C")
    slow = compared(1.07, corner="slow_1p08V_125C")
    for comparisons in ([typical, slow], [slow, typical]):
        assert pincheck.verdict(comparisons, [])[0]["sg13g2_inv_1/A"].corner == "slow_1p08V_125C"


def test_tie_goes_the_same_way_in_both_orders():
    above, below = compared(1.06, state="A"), compared(0.94, state="B")
    assert pincheck.worst([above, below]) == pincheck.worst([below, above])


# ----------------------------------------------------------------------
# Order of rise and fall (design review, G12)
# ----------------------------------------------------------------------
# ebufn_2 Z at typ_1p20V_25C in the capacitance study: the deck's values
# and the effective values (fF) of each state and edge.

Z_DECK      = {"!A&TE_B": {"rise": 5.494e-3, "fall": 2.578e-3}, "A&TE_B": {"rise": 2.748e-3, "fall": 6.653e-3}}
Z_EFFECTIVE = {"!A&TE_B": {"rise": 5.105e-3, "fall": 2.319e-3}, "A&TE_B": {"rise": 2.474e-3, "fall": 6.066e-3}}
Z_WRITTEN   = {"rise": 4.121e-3, "fall": 4.616e-3}


def z_target(written, deck=Z_DECK):
    return pincheck.Target(corner=Corner(CORNER, "mos_tt", 1.2, 25), cell="sg13g2_ebufn_2", plan=None, ports=None,
                           shares=None, written={"Z": written}, deck={"Z": deck}, cases=[])


def z_judged(written, effective=Z_EFFECTIVE):
    comparisons, means, faults = pincheck.judge([z_target(written)],
                                                {(CORNER, "sg13g2_ebufn_2", "Z"): effective})
    return comparisons, means, faults


def test_z_as_written_keeps_its_order():
    comparisons, means, faults = z_judged(Z_WRITTEN)
    assert means[(CORNER, "sg13g2_ebufn_2", "Z")]["rise"] == pytest.approx(3.7895e-3)
    assert faults == []
    assert len(comparisons) == 6


def test_z_with_rise_and_fall_swapped_fails():
    swapped = {"rise": Z_WRITTEN["fall"], "fall": Z_WRITTEN["rise"]}
    comparisons, _, faults = z_judged(swapped)
    written = {c.edge: c for c in comparisons if c.state == MEAN}
    # both inside the factor, so only the order catches the swap
    assert written["rise"].error == pytest.approx(0.218, abs=0.001)
    assert written["fall"].error == pytest.approx(-0.017, abs=0.001)
    assert not any(c.failed() for c in comparisons)
    _, _, failures = pincheck.verdict(comparisons, faults)
    assert len(failures) == 1 and "do not keep the order" in failures[0]


@pytest.mark.parametrize("apart, fault", [(1.051, True), (1.049, False)])
def test_order_is_judged_past_five_percent_apart(apart, fault):
    means = {"rise": 4e-3 * apart, "fall": 4e-3}
    swapped = {"rise": 3.9e-3, "fall": 4.1e-3}
    assert bool(pincheck.order_fault(CORNER, "c", "Z", swapped, means)) == fault
    assert pincheck.order_fault(CORNER, "c", "Z", {"rise": 4.1e-3, "fall": 3.9e-3}, means) is None
    means = {"rise": 4e-3, "fall": 4e-3 * apart}
    assert bool(pincheck.order_fault(CORNER, "c", "Z", {"rise": 4.1e-3, "fall": 3.9e-3}, means)) == fault


def test_states_that_differ_fail():
    with pytest.raises(PinError, match="deck states"):
        z_judged(Z_WRITTEN, effective={"!A&TE_B": Z_EFFECTIVE["!A&TE_B"]})


# ----------------------------------------------------------------------
# Effective-capacitance results
# ----------------------------------------------------------------------

CASE = dict(name="e_a_0_0", pin="A", label="-", output="Y", slew=0.3294)


def owners():
    target = pincheck.Target(corner=Corner(CORNER, "mos_tt", 1.2, 25), cell="sg13g2_inv_1", plan=None,
                             ports=None, shares=None, written={}, deck={}, cases=[CASE])
    return {"job": (target, CASE)}


def measured(**changes):
    values = {f"capacitance_{m}": 2.7e-15 for m in MEASURES}
    values.update({m: 20e-12 for m in MEASURES})
    values.update(changes)
    return JobResult(name="job", values={"e_a_0_0": values})


def test_effective_result_is_read():
    found = pincheck.effective_of({"job": measured(capacitance_delay_fall=2.6e-15)}, owners())
    assert found[(CORNER, "sg13g2_inv_1", "A")]["-"] == pytest.approx({"rise": 2.7e-3, "fall": 2.6e-3})


def without(name):
    result = measured()
    del result.values["e_a_0_0"][name]
    return result


@pytest.mark.parametrize("results, message", [
    ({}, "no result"),
    ({"job": JobResult(name="job", failures=["ngspice: timestep too small"])}, "timestep too small"),
    ({"job": JobResult(name="job", values={})}, "not measured"),
    ({"job": without("capacitance_delay_rise")}, "garbled result"),
    ({"job": measured(capacitance_delay_rise=None)}, "garbled result"),
    ({"job": measured(capacitance_delay_rise=-1e-15)}, "not a positive"),
    ({"job": measured(capacitance_delay_rise=float("nan"))}, "not a positive")])
def test_missing_or_garbled_effective_result_fails(results, message):
    with pytest.raises(PinError, match=message):
        pincheck.effective_of(results, owners())


# ----------------------------------------------------------------------
# Library and points
# ----------------------------------------------------------------------

# The written values differ from every value of the points file, so a
# check that took the deck's values in place of the file's would show.

LIBRARY = """\
library (sg13g2_stdcell_typ_1p20V_25C) {
  comment : "plinth-sheets, run %(run)s";
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.002725;
      rise_capacitance : %(rise)s;
      fall_capacitance : %(fall)s;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
}
"""
WRITTEN = {"rise": 0.00285, "fall": 0.0026}
DECK    = {"A": {"rise": 0.0028083, "fall": 0.00270275,
                 "cases": [{"label": "-", "rise": 0.0028083, "fall": 0.00270275}]}}


def written_library(out, run=RUN, rise="0.00285", fall="0.0026", capacitance=DECK, points_run=RUN):
    folder = out / CORNER
    (folder / "points").mkdir(parents=True, exist_ok=True)
    (folder / f"sg13g2_stdcell_{CORNER}.lib").write_text(LIBRARY % dict(run=run, rise=rise, fall=fall))
    if capacitance is not None:
        (folder / "points" / "sg13g2_inv_1.json").write_text(
            json.dumps({"cell": "sg13g2_inv_1", "run": points_run, "capacitance": capacitance}))
    return folder


@pytest.fixture(scope="module")
def library():
    return config.load()


def test_written_library_is_gathered(tmp_path, library):
    written_library(tmp_path)
    targets, runs = pincheck.gather(library, [library.corner(CORNER)], tmp_path)
    assert runs[CORNER]["sheet_run"] == RUN and runs[CORNER]["slew"] == 0.3294
    (target,) = targets
    assert target.written == {"A": WRITTEN}
    assert target.deck == {"A": {"-": {"rise": 0.0028083, "fall": 0.00270275}}}
    assert [(case["pin"], case["label"], case["slew"]) for case in target.cases] == [("A", "-", 0.3294)]


def test_the_files_value_is_judged(tmp_path, library):
    written_library(tmp_path)
    targets, _ = pincheck.gather(library, [library.corner(CORNER)], tmp_path)
    effective = {(CORNER, "sg13g2_inv_1", "A"): {"-": {"rise": 0.0028, "fall": 0.0027}}}
    comparisons, _, _ = pincheck.judge(targets, effective)
    judged = {c.edge: c.value for c in comparisons if c.state == MEAN}
    assert judged == WRITTEN


def test_missing_library_fails(tmp_path, library):
    with pytest.raises(PinError, match="no written library"):
        pincheck.gather(library, [library.corner(CORNER)], tmp_path)


def test_missing_points_fail(tmp_path, library):
    written_library(tmp_path, capacitance=None)
    with pytest.raises(PinError, match="no points file"):
        pincheck.gather(library, [library.corner(CORNER)], tmp_path)


@pytest.mark.parametrize("changes, message", [
    (dict(points_run="other-run"), "not of the library's run"),
    (dict(capacitance={}), "no capacitance of A"),
    (dict(capacitance={"A": {"cases": [{"label": "-", "rise": 0.0028}]}}), "garbled points"),
    (dict(capacitance={"A": {"cases": [{"label": "-", "rise": "2.8 fF", "fall": 0.0027}]}}), "not a positive"),
    (dict(capacitance={"A": {"cases": [{"label": "B", "rise": 0.0028, "fall": 0.0027}]}}), "the points hold"),
    (dict(capacitance={"A": {"cases": []}}), "0 states of A under 0 names"),
    (dict(capacitance={"A": {"cases": [{"label": "-", "rise": 0.0028, "fall": 0.0027}] * 2}}), "2 states of A"),
    (dict(rise="large"), "not a number"),
    (dict(run="two words"), "names no sheet run")])
def test_garbled_library_or_points_fail(tmp_path, library, changes, message):
    written_library(tmp_path, **changes)
    with pytest.raises(PinError, match=message):
        pincheck.gather(library, [library.corner(CORNER)], tmp_path)


def test_points_that_are_not_json_fail(tmp_path, library):
    folder = written_library(tmp_path)
    (folder / "points" / "sg13g2_inv_1.json").write_text("{ not json")
    with pytest.raises(PinError, match="garbled points"):
        pincheck.gather(library, [library.corner(CORNER)], tmp_path)


# ebufn_2 with Z's written rise and fall in either order. A and TE_B are
# written at their deck values and judged against those values.

EBUFN = """\
library (sg13g2_stdcell_typ_1p20V_25C) {
  comment : "plinth-sheets, run %(run)s";
  cell (sg13g2_ebufn_2) {
    area : 14.5152;
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0024;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.0062;
      rise_capacitance : 0.0063;
      fall_capacitance : 0.0061;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0043685;
      rise_capacitance : %(rise)s;
      fall_capacitance : %(fall)s;
    }
  }
}
"""
EBUFN_DECK = {"A":    {"!TE_B": {"rise": 0.0025, "fall": 0.0024}},
              "TE_B": {"!A": {"rise": 0.0063, "fall": 0.0061}, "A": {"rise": 0.0063, "fall": 0.0061}},
              "Z":    Z_DECK}


def ebufn_library(out, rise, fall):
    folder = out / CORNER
    (folder / "points").mkdir(parents=True, exist_ok=True)
    (folder / f"sg13g2_stdcell_{CORNER}.lib").write_text(EBUFN % dict(run=RUN, rise=rise, fall=fall))
    capacitance = {pin: {"cases": [{"label": label, **edges} for label, edges in states.items()]}
                   for pin, states in EBUFN_DECK.items()}
    (folder / "points" / "sg13g2_ebufn_2.json").write_text(
        json.dumps({"cell": "sg13g2_ebufn_2", "run": RUN, "capacitance": capacitance}))


@pytest.mark.parametrize("rise, fall, faults", [(Z_WRITTEN["rise"], Z_WRITTEN["fall"], 0),
                                                (Z_WRITTEN["fall"], Z_WRITTEN["rise"], 1)])
def test_z_order_is_judged_from_the_file(tmp_path, library, rise, fall, faults):
    ebufn_library(tmp_path, rise, fall)
    (target,) = pincheck.gather(library, [library.corner(CORNER)], tmp_path)[0]
    assert target.written["Z"] == {"rise": rise, "fall": fall}
    effective = {(CORNER, "sg13g2_ebufn_2", pin): states for pin, states in EBUFN_DECK.items() if pin != "Z"}
    effective[(CORNER, "sg13g2_ebufn_2", "Z")] = Z_EFFECTIVE
    comparisons, _, found = pincheck.judge([target], effective)
    assert len(found) == faults
    _, _, failures = pincheck.verdict(comparisons, found)
    assert len(failures) == faults
    assert all("sg13g2_ebufn_2/Z" in failure and "do not keep the order" in failure for failure in failures)


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

PENDING = """\
# ---- measurement (architecture, section 6)
plinth:step-rule         not met: the step rule

# ---- pin capacitance against effective capacitance (architecture, section 6)
# Rows written by an earlier run.
plinth:pincap:sg13g2_ebufn_2/Z   not met: written capacitance lies +9.5 % from its effective capacitance
plinth:pincap:sg13g2_nand3b_1/A_N   not met: a cell of the full set

# ---- products (section 5)
plinth:compare           not built: comparison report
"""


def pending_file(tmp_path, text=PENDING):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def listing(*pins):
    return {f"sg13g2_ebufn_2/{pin}": Comparison(CORNER, "sg13g2_ebufn_2", pin, "A&TE_B", "rise", 2.748e-3, 2.474e-3)
            for pin in pins}


CHECKED = ["sg13g2_ebufn_2", "sg13g2_inv_1"]


def test_standing_rows_agree(tmp_path):
    assert pincheck.pending_problems(pending_file(tmp_path), listing("Z"), CHECKED) == []


def test_pin_past_the_limit_without_a_row_fails(tmp_path):
    (problem,) = pincheck.pending_problems(pending_file(tmp_path), listing("Z", "A"), CHECKED)
    assert problem.startswith("sg13g2_ebufn_2/A: past 5 % with no row")


def test_row_of_a_pin_within_the_limit_fails(tmp_path):
    (problem,) = pincheck.pending_problems(pending_file(tmp_path), {}, CHECKED)
    assert problem.startswith("sg13g2_ebufn_2/Z: row plinth:pincap:sg13g2_ebufn_2/Z stands")
    assert "must be removed" in problem


def test_row_without_cell_and_pin_fails(tmp_path):
    path = pending_file(tmp_path, PENDING.replace("sg13g2_ebufn_2/Z", "sg13g2_ebufn_2"))
    with pytest.raises(PinError, match="names no CELL/PIN"):
        pincheck.pending_problems(path, listing("Z"), CHECKED)


def test_rows_are_written_and_other_cells_kept(tmp_path):
    path = pending_file(tmp_path)
    rows = pincheck.pending_rows(listing("A"), {CORNER: 0.3294}, "case-pincap")
    pincheck.write_pending(path, rows, CHECKED, "plinth pincap --write-pending", "case-pincap")
    keys = [row.key for row in read(path)]
    assert keys == ["plinth:step-rule", "plinth:pincap:sg13g2_ebufn_2/A", "plinth:pincap:sg13g2_nand3b_1/A_N",
                    "plinth:compare"]
    text = path.read_text()
    assert "# Rows written by plinth pincap --write-pending, run case-pincap" in text
    assert ("plinth:pincap:sg13g2_ebufn_2/A   not met: the deck's rise capacitance in state A&TE_B, 2.748 fF, "
            "lies +11.1 % from its effective capacitance 2.474 fF at typ_1p20V_25C") in text
    assert "run case-pincap)" in text
    assert pincheck.pending_problems(path, listing("A"), CHECKED) == []
    assert gate(path, tmp_path) == []

    # with no pin past the limit, only the other cell's row stays
    pincheck.write_pending(path, [], CHECKED, "plinth pincap --write-pending", "case-again")
    assert [row.key for row in read(path)] == ["plinth:step-rule", "plinth:pincap:sg13g2_nand3b_1/A_N",
                                               "plinth:compare"]


# ----------------------------------------------------------------------
# signoff compares no capacitance
# ----------------------------------------------------------------------

def signoff_command():
    found = shutil.which("signoff")
    assert found, "signoff is not on PATH"
    return found


def capacitance_items():
    """Names of signoff's capacitance items for every pin of the full set at every corner."""
    library = config.load()
    base = read_template(kit.shipped_liberty(library.template))
    names = []
    for cell in library.set("full")["cells"]:
        plan = plan_cell(base.cell(cell), library.grids)
        for corner in library.set("full")["corners"]:
            names += [f"{cell}/{corner}/capacitance/{pin}" for pin in list(plan.capacitance) + list(plan.off_states)]
    return names


def test_no_pending_row_covers_a_capacitance_item():
    items = capacitance_items()
    covering = []
    for row in read(config.ROOT / "signoff" / "pending"):
        parts = row.key.split(":")
        if row.project or len(parts) < 2 or parts[1] != "arcs":
            continue
        # a row without an item covers every item of the check
        if len(parts) == 2 or any(fnmatch.fnmatchcase(item, parts[2]) for item in items):
            covering.append(row.key)
    assert covering == []


@pytest.mark.parametrize("path", CONFIGS)
def test_configurations_validate(path):
    done = subprocess.run([signoff_command(), "validate", path], cwd=config.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("path", CONFIGS)
def test_capacitance_is_printed_as_not_compared(tmp_path, path):
    # the configuration's own [models] table, on the committed sample at one corner
    models = tomllib.loads((config.ROOT / path).read_text())["models"]
    reason = models["differs"]["capacitance"]
    small = tmp_path / "small.toml"
    small.write_text(f'include = "signoff/sg13g2.limits.toml"\nname = "pincap-case"\n\n'
                     f'[[corner]]\nname = "{CORNER}"\nlib  = ["samples/sg13g2_stdcell_{CORNER}.lib"]\n\n'
                     f'[library]\ncells = {json.dumps(config.load().set("ci")["cells"])}\n\n'
                     f'[models]\ndiffers = {{capacitance = {json.dumps(reason)}}}\n')
    done = subprocess.run([signoff_command(), "run", str(small), "--only", "arcs", "-j", "2", "--out",
                           str(tmp_path / "out")], cwd=config.ROOT, capture_output=True, text=True)
    assert f"note: capacitance was not compared: {reason}" in done.stdout, done.stdout[-2000:] + done.stderr
    items = json.loads((tmp_path / "out" / "report.json").read_text())["checks"]["arcs"]["items"]
    assert items and not [item["name"] for item in items if "/capacitance/" in item["name"]]
    assert "first half of each edge" in reason and "20261220T233956Z-capstudy" in reason


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def record_of(comparisons, faults=(), problems=()):
    worst_of, listed, failures = pincheck.verdict(comparisons, list(faults))
    corners = {}
    for corner in sorted({c.corner for c in comparisons}, reverse=True):
        mine = [c for c in comparisons if c.corner == corner]
        pins = {key: {"worst": pincheck.worst([c for c in mine if c.key == key]).record()}
                for key in sorted({c.key for c in mine})}
        corners[corner] = {"pins": pins, "worst": pincheck.worst(mine).record()}
    return dict(run="case-pincap", driver="sg13g2_inv_1", limit_pct=5.0, factor=1.35, order_pct=5.0,
                corners=corners, pins={k: c.record() for k, c in worst_of.items()},
                listed={k: "row" for k in listed}, failures=failures, pending=list(problems), transients=19,
                jobs=1, cpu_s=4.0, wall_s=5.0)


def test_section_gives_each_corners_worst_pin():
    record = record_of([compared(1.03), compared(0.93, pin="B"),
                        compared(1.02, corner="slow_1p08V_125C")])
    text = "\n".join(pincheck.worst_section(record))
    assert "| typ_1p20V_25C | 2 | inv_1 B | - | rise | 2.790 | 3.000 | -7.0 |" in text
    assert "| slow_1p08V_125C | 1 | inv_1 A | - | rise | 3.060 | 3.000 | +2.0 |" in text
    assert "1 pin lies more than 5 % away somewhere, sg13g2_inv_1/B" in text


def test_section_of_a_garbled_record_fails():
    record = record_of([compared(1.03)])
    del record["corners"][CORNER]["worst"]
    with pytest.raises(PinError, match="garbled"):
        pincheck.worst_section(record)


def test_markdown_has_a_table_of_pins_by_corner():
    text = pincheck.markdown(record_of([compared(1.03), compared(0.93, pin="B")]))
    assert "| Pin | typ_1p20V_25C |" in text
    assert "| inv_1/A | +3.0 |" in text and "| inv_1/B | -7.0 |" in text


# ----------------------------------------------------------------------
# The whole path with ngspice
# ----------------------------------------------------------------------
# inv_1 A at typ_1p20V_25C. The capacitance study (run
# 20261220T233956Z-capstudy) found 2.762 fF rising and 2.663 fF falling
# at the middle slew.

def test_whole_check_on_one_pin(tmp_path, library):
    out = tmp_path / "sheets"
    written_library(out)
    pending = pending_file(tmp_path, "# ---- products (section 5)\nplinth:compare   not built: comparison\n")
    record = pincheck.check(library, [library.corner(CORNER)], out, "case-pincap", tmp_path / "runs", workers=2,
                            pending=pending)
    entry = record["corners"][CORNER]["pins"]["sg13g2_inv_1/A"]
    effective = {c["edge"]: c["effective_ff"] for c in entry["comparisons"] if c["state"] == "-"}
    assert effective["rise"] == pytest.approx(2.762, rel=0.01)
    assert effective["fall"] == pytest.approx(2.663, rel=0.01)
    assert entry["means_ff"] == pytest.approx(effective)
    assert len(entry["comparisons"]) == 4
    assert record["jobs"] == 1 and record["transients"] == 19
    assert record["passed"] and not record["listed"] and not record["failures"]


# ----------------------------------------------------------------------
# Window of the effective decks
# ----------------------------------------------------------------------
# The conditions are 0.3294 ns and 0.0234 pF; each table below is flat,
# so the lookup returns its one value.

def flat(value):
    return ((0.1, 1.0), (0.001, 0.1), ((value, value), (value, value)))


def arcs_of(delay, transition, kind="combinational"):
    return {("A", "Y", kind, ""): {"cell_rise": flat(delay), "cell_fall": flat(delay / 2),
                                   "rise_transition": flat(transition), "fall_transition": flat(transition / 2)}}


def test_window_of_a_fast_cell_is_the_fixed_one():
    # 0.2 ns and four transitions of 0.19 ns end before 1 ns
    assert pincheck.settle_window(arcs_of(0.2, 0.19), CONDITIONS, "case") == pytest.approx(1e-9)


def test_window_of_a_slow_cell_follows_its_tables():
    # 0.4 ns and four transitions of 0.6 ns
    assert pincheck.settle_window(arcs_of(0.4, 0.6), CONDITIONS, "case") == pytest.approx(2.8e-9)


def test_window_takes_the_slower_of_two_arcs_in_both_orders():
    slow = arcs_of(0.4, 0.6)
    fast = {("B", "Y", "combinational", ""): arcs_of(0.1, 0.1)[("A", "Y", "combinational", "")]}
    for first, second in ((slow, fast), (fast, slow)):
        assert pincheck.settle_window({**first, **second}, CONDITIONS, "case") == pytest.approx(2.8e-9)


def test_window_leaves_a_disable_arc_out():
    arcs = {**arcs_of(0.2, 0.1), **arcs_of(5.0, 5.0, kind="three_state_disable")}
    assert pincheck.settle_window(arcs, CONDITIONS, "case") == pytest.approx(1e-9)


def test_window_without_a_transition_table_fails():
    arcs = arcs_of(0.2, 0.1)
    del arcs[("A", "Y", "combinational", "")]["fall_transition"]
    with pytest.raises(pincheck.PinError, match="no cell_fall or fall_transition"):
        pincheck.settle_window(arcs, CONDITIONS, "case")


def test_a_row_found_at_a_corner_this_run_did_not_check_stands(tmp_path):
    text = PENDING.replace("written capacitance lies +9.5 % from its effective capacitance",
                           "written capacitance lies +9.5 % from its effective capacitance at typ_1p08V_125C, the "
                           "worst over corners (kit sg13g2_inv_1 driver at 0.3294 ns)")
    path = pending_file(tmp_path, text)
    assert pincheck.pending_problems(path, {}, CHECKED, ["typ_1p20V_25C", "fast_1p65V_m40C"]) == []
    (problem,) = pincheck.pending_problems(path, {}, CHECKED, ["typ_1p20V_25C", "typ_1p08V_125C"])
    assert "must be removed" in problem
    # a row that names no corner is judged by every run
    (problem,) = pincheck.pending_problems(pending_file(tmp_path), {}, CHECKED, ["typ_1p20V_25C"])
    assert "must be removed" in problem
