# ----------------------------------------------------------------------
# test_sides.py
# Sides record against an independent deck
# ----------------------------------------------------------------------

import dataclasses
import json
import re
import shutil
import subprocess

import pytest

from plinth import config, kit
from plinth.characterise import jobs, tables
from plinth.characterise.plan import CellPlan, plan_cell
from plinth.liberty.reader import read_template
from plinth.liberty.writer import sides
from plinth.run import run_job

CELL   = "sg13g2_xnor2_1"
CORNER = "typ_1p20V_25C"
SLEW   = 0.174         # 20 to 80 % (ns)
LOAD   = 0.0234        # pF
SHARES = (0.2, 0.8)

# Y = !(A ^ B) as a netlist of its own. The ramp's full swing takes
# 0.174 / 0.6 = 0.29 ns. Each edge gets 5 ns to settle and the step is
# held at 1 ps, so no window or step comes from the project's decks.
# Without num_threads ngspice took more than one core in a trial run.
DECK = """\
* {cell} from A to Y, B at {side} V
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD   VDD 0 1.2
VSS   VSS 0 0
VB    B   0 {side}
VA    A   0 PWL(0 0 1n 0 1.29n 1.2 6n 1.2 6.29n 0)
XDUT  Y A B VDD VSS {cell}
CLOAD Y   0 23.4f
.option num_threads=1
.tran 1p 11n 0 1p
.meas tran delay_rise trig v(A) val=0.6 {rise_from}=1 td={rise_at} targ v(Y) val=0.6 rise=1 td={rise_at}
.meas tran delay_fall trig v(A) val=0.6 {fall_from}=1 td={fall_at} targ v(Y) val=0.6 fall=1 td={fall_at}
.end
"""
START = {"rise": "0.5n", "fall": "5.5n"}


def independent(folder, side):
    """Delays (ns) of both output edges with B held at side, and the input edge of each."""
    # B low makes Y the inverse of A, B high makes Y follow A
    source = {"rise": "rise" if side else "fall", "fall": "fall" if side else "rise"}
    deck = folder / f"side_b{side}.sp"
    deck.write_text(DECK.format(cell=CELL, side=1.2 * side,
                                rise_from=source["rise"], rise_at=START[source["rise"]],
                                fall_from=source["fall"], fall_at=START[source["fall"]]))
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    delays = {}
    for edge in ("rise", "fall"):
        found = re.search(rf"^delay_{edge}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        assert found, f"B={side}: no delay_{edge} in the log"
        delays[edge] = float(found.group(1)) * 1e9
    return delays, source


@pytest.fixture(scope="module")
def default_arc(tmp_path_factory):
    """Values and winners at [0][0] of the default A arc, from the project's job."""
    folder = tmp_path_factory.mktemp("plinth")
    template = read_template(kit.shipped_liberty(CORNER)).cell(CELL)
    plan = plan_cell(template)
    pin_plan = next(p for p in plan.pins if p.related == "A")
    pin_plan = dataclasses.replace(pin_plan, slews=(SLEW,), loads=(LOAD,))
    corner = config.load().corner(CORNER)
    ports, _ = kit.subckt(CELL)

    job = jobs.arc_job(CELL, ports, pin_plan, corner, SHARES, "sides")
    result = run_job(job, folder)
    assert result.ok, result.failures
    cell_plan = CellPlan(cell=CELL, inputs=plan.inputs, outputs=plan.outputs, pins=[pin_plan])
    points = jobs.cell_points(cell_plan, corner, [result], "sides")
    cell = tables.assemble(cell_plan, points)

    record = json.loads(json.dumps(sides([cell])))
    arcs = [a for a in record[CELL] if a["related_pin"] == "A" and not a["when"]]
    assert len(arcs) == 1
    group = next(g for g in cell.groups if g.timing.related_pin == "A" and not g.timing.when)
    assert group.timing.timing_sense == "non_unate"
    return {edge: (group.tables[f"cell_{edge}"][0][0], arcs[0]["winners"][f"cell_{edge}"][0][0])
            for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def side_states(tmp_path_factory):
    folder = tmp_path_factory.mktemp("independent")
    return {side: independent(folder, side) for side in (0, 1)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_states_differ(side_states, edge):
    low, high = side_states[0][0][edge], side_states[1][0][edge]
    assert abs(low - high) > 0.01 * max(low, high), (low, high)


# In the run here B low wins cell_rise and B high wins cell_fall, so the
# maximum is taken once from the first candidate and once from the second.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_winner_is_slower_state(default_arc, side_states, edge):
    slower = max((0, 1), key=lambda side: side_states[side][0][edge])
    expected = f"{'B' if slower else '!B'}, A {side_states[slower][1][edge]}"
    assert default_arc[edge][1] == expected


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_default_entry_is_slower_delay(default_arc, side_states, edge):
    slower = max(side_states[side][0][edge] for side in (0, 1))
    assert default_arc[edge][0] == pytest.approx(slower, rel=0.01)
