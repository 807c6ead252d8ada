# ----------------------------------------------------------------------
# test_playback.py
# Playback of Verilog models against the cell netlists
# ----------------------------------------------------------------------

import json
import shutil
import subprocess
import sys

import pytest

from conftest import without_timing
from plinth import config, kit
from plinth.datasheet import playback
from plinth.datasheet.verilog import SpecifyPath, write_models, written_tables
from plinth.liberty.model import DELAY_TABLES
from plinth.liberty.reader import read_template

CORNER  = "typ_1p20V_25C"
SAMPLE  = config.ROOT / "samples" / f"sg13g2_stdcell_{CORNER}.lib"
INVERTER = "sg13g2_inv_1"

# inv_1 has one state, so every entry of its one arc comes from it
INVERTER_EDGES = {"cell_rise": "-, A fall", "rise_transition": "-, A fall",
                  "cell_fall": "-, A rise", "fall_transition": "-, A rise"}


@pytest.fixture(scope="module")
def template():
    return read_template(kit.shipped_liberty(CORNER))


def sides_of(liberty, cell, edges):
    """A .sides.json record of one cell whose tables each come from one state and edge."""
    record = []
    for (related, output, kind, when), tables in written_tables(liberty)[cell].items():
        winners = {name: [[edges[name]] * len(loads) for _ in slews]
                   for name, (slews, loads, _) in tables.items() if name in DELAY_TABLES}
        record.append({"pin": output, "related_pin": related, "timing_type": kind, "when": when,
                       "winners": winners})
    return {cell: record}


@pytest.fixture
def folder(tmp_path, template):
    """A corner folder of the sample library with inv_1's model and sides."""
    corner = tmp_path / CORNER
    corner.mkdir()
    liberty = corner / SAMPLE.name
    shutil.copy(SAMPLE, liberty)
    liberty.with_suffix(".sides.json").write_text(json.dumps(sides_of(liberty, INVERTER, INVERTER_EDGES)))
    write_models(corner / "verilog", template, [INVERTER], liberty, CORNER, "test")
    return corner


def play(folder, template, tmp_path, simulator=playback.SIMULATOR):
    library = config.load()
    return playback.playback(folder, library.corner(CORNER), template, [INVERTER], "test", tmp_path / "run",
                             library.release, workers=2, simulator=simulator)


def result(ok, error=None, bound=None, cell="c"):
    return playback.Result(cell=cell, path="(A => Y)", transition="01", state="-", load=0.01, via=(),
                           model=None, spice=None, error=error, bound=bound, ok=ok)


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@pytest.mark.parametrize("spice, model, ok", [
    (0.100, 0.10501, False), (0.100, 0.10499, True),      # 5 % above
    (0.100, 0.09499, False), (0.100, 0.09501, True),      # 5 % below
    (0.020, 0.02201, False), (0.020, 0.02199, True),      # 2 ps above
    (0.020, 0.01799, False), (0.020, 0.01801, True),      # 2 ps below
])
def test_limit_of_5_percent_or_2_ps(spice, model, ok):
    error, bound, within = playback.judge(model, spice)
    assert within is ok
    assert error == pytest.approx(model - spice)
    assert bound == pytest.approx(max(0.05 * spice, 0.002))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_share_in_either_order(order):
    small, large = result(True, 0.001, 0.01, "small"), result(True, 0.003, 0.005, "large")
    pair = [small, large]
    assert playback.worst([pair[order[0]], pair[order[1]], result(None)]).cell == "large"
    assert playback.worst([result(None), result(False)]) is None


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_missing_model_file_fails(folder, template, tmp_path):
    (folder / "verilog" / f"{INVERTER}.v").unlink()
    with pytest.raises(playback.PlaybackError, match="no model file"):
        play(folder, template, tmp_path)


def test_missing_sides_entry_fails(folder, template, tmp_path):
    sides = folder / SAMPLE.with_suffix(".sides.json").name
    record = json.loads(sides.read_text())
    del record[INVERTER][0]["winners"]["cell_fall"]
    sides.write_text(json.dumps(record))
    with pytest.raises(playback.PlaybackError, match="has no cell_fall entry"):
        play(folder, template, tmp_path)


def test_sides_state_that_makes_another_transition_fails(folder, template, tmp_path):
    sides = folder / SAMPLE.with_suffix(".sides.json").name
    sides.write_text(json.dumps(sides_of(folder / SAMPLE.name, INVERTER, dict(INVERTER_EDGES, cell_rise="-, A rise"))))
    with pytest.raises(playback.PlaybackError, match="takes Y 1 to 0, not 0 to 1"):
        play(folder, template, tmp_path)


def test_missing_compiler_fails(folder, template, tmp_path, monkeypatch):
    monkeypatch.setattr(playback, "COMPILER", "nocompiler")
    with pytest.raises(playback.PlaybackError, match="nocompiler: not found"):
        play(folder, template, tmp_path)


# Prints the deck's markers around lines that are no measures
GARBLED = """\
import sys
print("@point pb")
print("@span 4e-09")
print("@plot tran1")
print("@reached 1e-15")
print("pb_input = 1.2e-09")
print("pb_cell  = ngspice lost its way")
print("@done pb")
"""


def test_garbled_ngspice_output_fails(folder, template, tmp_path):
    stub = tmp_path / "stub-ngspice"
    stub.write_text(f"#!{sys.executable}\n" + GARBLED)
    stub.chmod(0o755)
    found = play(folder, template, tmp_path, simulator=str(stub))
    assert [r.transition for r in found] == ["01", "10"]
    assert all(r.ok is False and r.model is None and r.error is None for r in found)
    assert "pb_cell: not a finite number" in found[0].reason
    assert playback.worst(found) is None


# ----------------------------------------------------------------------
# A corner without ebufn_2's disable arc
# ----------------------------------------------------------------------
# The sample with its disable group taken out, as a failed disable job
# leaves the written file. Cases are planned without ngspice.

THREE_STATE = "sg13g2_ebufn_2"

# The state and edge of each arc's tables, as .sides.json records them
THREE_STATE_EDGES = {
    ("A", "combinational"):         {"cell_rise": "!TE_B, A rise", "rise_transition": "!TE_B, A rise",
                                     "cell_fall": "!TE_B, A fall", "fall_transition": "!TE_B, A fall"},
    ("TE_B", "three_state_enable"): {"cell_rise": "A, TE_B fall", "rise_transition": "A, TE_B fall",
                                     "cell_fall": "!A, TE_B fall", "fall_transition": "!A, TE_B fall"},
}


@pytest.fixture
def enable_only(tmp_path, template):
    """A corner folder of the sample without ebufn_2's disable arc, with ebufn_2's model."""
    corner = tmp_path / CORNER
    corner.mkdir()
    liberty = corner / SAMPLE.name
    liberty.write_text(without_timing(SAMPLE.read_text(), THREE_STATE, "three_state_disable"))
    write_models(corner / "verilog", template, [THREE_STATE], liberty, CORNER, "test")
    return corner


def three_state_sides(liberty):
    record = []
    for (related, output, kind, when), tables in written_tables(liberty)[THREE_STATE].items():
        edges = THREE_STATE_EDGES[(related, kind)]
        record.append({"pin": output, "related_pin": related, "timing_type": kind, "when": when,
                       "winners": {name: [[edges[name]] * len(loads) for _ in slews]
                                   for name, (slews, loads, _) in tables.items() if name in DELAY_TABLES}})
    return {THREE_STATE: record}


def enable_only_cases(folder, template):
    liberty = folder / SAMPLE.name
    return playback.model_cases(template.cell(THREE_STATE), folder / "verilog" / f"{THREE_STATE}.v",
                                written_tables(liberty), three_state_sides(liberty))


def test_without_disable_arc_0z_and_1z_are_not_played(enable_only, template):
    cases = enable_only_cases(enable_only, template)
    three_state = [case for case in cases if case.related == "TE_B"]
    assert [case.transition for case in three_state] == ["01", "10", "0z", "z1", "1z", "z0"]
    for case in three_state:
        if case.transition in ("0z", "1z"):
            assert case.reason == ("the corner's Liberty file has no disable arc from TE_B to Z, so the model has "
                                   f"no {case.transition} delay of its own")
            assert case.side is None and case.taken is None
    assert [case.transition for case in cases if not case.reason] == ["01", "10", "z1", "z0"]


def test_without_disable_arc_enable_cases_take_the_pair(enable_only, template):
    """z1 is played at the first value of the two-value path and z0 at the second."""
    cases = {case.transition: case for case in enable_only_cases(enable_only, template) if case.related == "TE_B"}
    model = (enable_only / "verilog" / f"{THREE_STATE}.v").read_text()
    found = playback.parse_specify(model, "model")[("TE_B", "Z", "")]
    assert len(found.delays) == 2 and found.delays[0] != found.delays[1]
    for transition, index in (("z1", 0), ("z0", 1)):
        case = cases[transition]
        assert case.kind == "three_state_enable" and case.via == ("(TE_B => Z)",)
        assert case.taken == pytest.approx(playback.ticks(found.delays[index]) * playback.TICK)
    assert (cases["z1"].side, cases["z1"].edge) == ({"A": 1}, "fall")
    assert (cases["z0"].side, cases["z0"].edge) == ({"A": 0}, "fall")


def test_without_disable_arc_six_values_fail(enable_only, template):
    model = enable_only / "verilog" / f"{THREE_STATE}.v"
    text = model.read_text()
    line = next(line for line in text.splitlines() if "(TE_B => Z) = (" in line)
    rise, fall = line.split("(TE_B => Z) = (")[1].split(")")[0].split(", ")
    model.write_text(text.replace(f"({rise}, {fall})", f"({rise}, {fall}, {rise}, {rise}, {fall}, {fall})"))
    with pytest.raises(playback.PlaybackError, match=r"\(TE_B => Z\) has 6 delays, not 2"):
        enable_only_cases(enable_only, template)


def test_with_disable_arc_two_values_fail(enable_only, template):
    """The enable pair of a corner without the disable arc, played against the sample that has it."""
    with pytest.raises(playback.PlaybackError, match=r"\(TE_B => Z\) has 2 delays, not 6"):
        playback.model_cases(template.cell(THREE_STATE), enable_only / "verilog" / f"{THREE_STATE}.v",
                             written_tables(SAMPLE), three_state_sides(enable_only / SAMPLE.name))


# ----------------------------------------------------------------------
# Path Icarus takes
# ----------------------------------------------------------------------
# The rule of choose() against Icarus itself: an unconditional delay that
# is smaller than the enabled conditional one wins.

RULE_MODEL = """\
`timescale 1ns/1ps
module rule (Y, A, B);
  output Y;
  input  A, B;
  assign Y = A & B;
  specify
    if (B == 1'b1) (A => Y) = (0.1, 0.4);
    (A => Y) = (0.3, 0.2);
  endspecify
endmodule
`timescale 1ps/1ps
module bench;
  reg A, B;
  wire Y;
  rule unit (Y, A, B);
  initial begin
    A = 0; B = 1; #5000;
    A = 1; #5000;
    A = 0; #5000;
    $finish;
  end
  always @(Y) if ($time > 5000) $display("Y=%b %0t", Y, $time - (Y ? 5000 : 10000));
endmodule
"""


def test_icarus_takes_the_least_delay_of_the_enabled_paths(tmp_path):
    source = tmp_path / "rule.v"
    source.write_text(RULE_MODEL)
    subprocess.run([playback.COMPILER, "-gspecify", "-s", "bench", "-o", str(tmp_path / "rule.vvp"), str(source)],
                   check=True)
    printed = subprocess.run(["vvp", "-n", str(tmp_path / "rule.vvp")], capture_output=True, text=True,
                             check=True).stdout
    conditional = ("A", "Y", "B == 1'b1")
    found = {conditional: SpecifyPath("A", "Y", "B == 1'b1", (0.1, 0.4)),
             ("A", "Y", ""): SpecifyPath("A", "Y", None, (0.3, 0.2))}
    conditions = {conditional: "B", ("A", "Y", ""): None}
    rise, rise_delay = playback.choose(found, conditions, ("A", "Y", ""), 0, {"B": 1})
    fall, fall_delay = playback.choose(found, conditions, conditional, 1, {"B": 1})
    assert rise == ("if (B == 1'b1) (A => Y)",) and fall == ("(A => Y)",)
    assert f"Y=1 {round(rise_delay * 1e12)}" in printed and f"Y=0 {round(fall_delay * 1e12)}" in printed


# ----------------------------------------------------------------------
# Real runs on inv_1
# ----------------------------------------------------------------------

def test_written_model_agrees_with_the_netlist(folder, template, tmp_path):
    found = play(folder, template, tmp_path)
    assert [(r.transition, r.state, r.ok) for r in found] == [("01", "-, A fall", True), ("10", "-, A rise", True)]
    for entry in found:
        # the model's event is its delay in whole picoseconds
        assert entry.model * 1e3 == pytest.approx(round(entry.model * 1e3), abs=0.01)
        assert abs(entry.error) <= entry.bound


def test_swapped_delays_fail(folder, template, tmp_path):
    model = folder / "verilog" / f"{INVERTER}.v"
    text = model.read_text()
    line = next(line for line in text.splitlines() if "(A => Y) = (" in line)
    rise, fall = line.split("(A => Y) = (")[1].split(")")[0].split(", ")
    model.write_text(text.replace(f"({rise}, {fall})", f"({fall}, {rise})"))
    found = play(folder, template, tmp_path)
    assert [r.ok for r in found] == [False, False]
    assert all(r.error is not None and abs(r.error) > r.bound for r in found)
