# ----------------------------------------------------------------------
# test_tristate.py
# ebufn_2 against OpenSTA and second simulations
# ----------------------------------------------------------------------

import dataclasses
import re
import shutil
import subprocess

import pytest

from plinth import config, kit
from plinth.characterise import jobs
from plinth.characterise.plan import COMBINATIONAL, DISABLE, plan_cell
from plinth.characterise.tables import assemble
from plinth.datasheet import sta
from plinth.liberty.reader import read_template
from plinth.liberty.writer import write
from plinth.run import run_jobs

CELL   = "sg13g2_ebufn_2"
CORNER = "typ_1p20V_25C"
VDD    = 1.2

# data arc grid: the slew of the check on the grid, 1 fF external first
SLEWS  = (0.174, 0.3294)       # ns
LOADS  = (0.001, 0.0468)       # pF, external
SLEW   = 0.174
LOAD   = 0.001

# disable slews: the plain deck's, and the largest shipped
DISABLE_SLEWS = (0.6408, 2.5074)   # ns
DISABLE_MATCH = 2.0                # % between the tables and the plain deck

BOUND_PCT = 5.0
BOUND_PS  = 2.0


def within(value, reference, pct=BOUND_PCT, ps=BOUND_PS):
    return abs(value - reference) <= max(pct / 100 * abs(reference), ps * 1e-3)


# ----------------------------------------------------------------------
# The project's own runs, once for the module
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    """Data arc on a small grid, disable arc at two slews, and every capacitance."""
    folder = tmp_path_factory.mktemp("product")
    library = config.load()
    corner = library.corner(CORNER)
    conditions = library.capacitance
    template = read_template(kit.shipped_liberty(CORNER))
    plan = plan_cell(template.cell(CELL))
    ports, _ = kit.subckt(CELL)
    shares = jobs.thresholds(template)

    data = dataclasses.replace(next(p for p in plan.pins if p.kind == COMBINATIONAL), slews=SLEWS, loads=LOADS)
    disable = dataclasses.replace(next(p for p in plan.pins if p.kind == DISABLE),
                                  slews=DISABLE_SLEWS, loads=LOADS)
    small = dataclasses.replace(plan, pins=[data])
    work = (jobs.pin_jobs(CELL, ports, data, corner, shares, "tristate")
            + jobs.pin_jobs(CELL, ports, disable, corner, shares, "tristate", release=library.release)
            + [jobs.capacitance_job(CELL, ports, small, corner, shares, conditions, "tristate"),
               jobs.capacitance_job(CELL, ports, small, corner, shares, conditions, "tristate", outputs=True)])
    results = {r.name: r for r in run_jobs(work, folder / "runs", workers=2)}
    failed = {name: r.failures[:3] for name, r in results.items() if not r.ok}
    assert not failed, failed

    points = jobs.cell_points(small, corner, list(results.values()), "tristate")
    tables = assemble(small, points)
    assert not tables.left_out, tables.left_out
    liberty = folder / "ebufn.lib"
    write(liberty, template, corner, [tables], "tristate")

    released = jobs.cell_points(dataclasses.replace(plan, pins=[disable]), corner, list(results.values()),
                                "tristate")
    assert not released["failed"], released["failed"]
    disables = {name: rows for state in released["pins"][0]["states"] for name, rows in state["tables"].items()}
    return dict(folder=folder, liberty=liberty, tables=tables, capacitance=points["capacitance"],
                disables=disables, release=library.release)


def simulate(folder, name, deck):
    """Log of an independent ngspice deck."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def measured(log, name):
    found = re.search(rf"^{name}[ \t]*=[ \t]*(\S+)", log, re.MULTILINE)
    assert found, f"no {name} in the log"
    return float(found.group(1))


# ----------------------------------------------------------------------
# Z load offset: OpenSTA against a second simulation
# ----------------------------------------------------------------------
# OpenSTA adds Z's own capacitance to the 1 fF of set_load, and must land
# on the first index_2 point that the writer made of 1 fF and Z's
# capacitance for that edge. The second deck loads Z with 1 fF alone. A
# deck loaded with the whole index value would be 29 % slow here.

DATA_DECK = """\
* sg13g2_ebufn_2 from A to Z, TE_B low, 1 fF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD   VDD  0 1.2
VSS   VSS  0 0
VTE   TE_B 0 0
VA    A    0 PWL(0 0 0.5n 0 0.79n 1.2 5.5n 1.2 5.79n 0)
XDUT  Z A TE_B VDD VSS sg13g2_ebufn_2
CLOAD Z    0 1f
.option num_threads=1
.tran 0.5p 10n 0 0.5p
.meas tran delay_rise trig v(A) val=0.6 rise=1 targ v(Z) val=0.6 rise=1
.meas tran delay_fall trig v(A) val=0.6 fall=1 targ v(Z) val=0.6 fall=1
.end
"""


@pytest.fixture(scope="module")
def dcalc(product):
    text = sta.run(sta.SCRIPTS / "dcalc.tcl",
                   {"liberty": product["liberty"], "netlist": config.ROOT / "tests" / "cases" / "ebufn_top.v",
                    "top": "ebufn_top", "slew": SLEW, "load": LOAD, "from": "driver/A", "to": "driver/Z"},
                   product["folder"])
    return {arc.edge: arc for arc in sta.dcalc_arcs(text)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_load_offset_total_capacitance(product, dcalc, edge):
    own = product["tables"].capacitance["Z"][f"{edge}_capacitance"]
    other = product["tables"].capacitance["Z"][f"{'fall' if edge == 'rise' else 'rise'}_capacitance"]
    # report_dcalc prints six decimals in pF
    assert dcalc[edge].capacitance == pytest.approx(LOAD + own, abs=6e-7)
    assert abs(dcalc[edge].capacitance - (LOAD + other)) > 6e-7


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_load_offset_delay_against_ngspice(product, dcalc, edge):
    log = simulate(product["folder"], "data_arc", DATA_DECK)
    reference = measured(log, f"delay_{edge}") * 1e9
    assert within(dcalc[edge].delay, reference), (dcalc[edge].delay, reference)


# ----------------------------------------------------------------------
# Disable delay against a plain second deck
# ----------------------------------------------------------------------
# The plain deck in tests/cases holds each output at the other rail and
# writes the currents out; the release is found here, from TE_B's 50 %
# crossing to the current's first fall to the share of its value before
# the edge. 0 to Z is cell_rise and 1 to Z cell_fall.

PLAIN_EDGE = 0.5e-9            # s, TE_B's ramp starts


def release_time(times, values, share):
    """First time after the edge at which the magnitude falls to the share of its value at the edge."""
    start = next(k for k, t in enumerate(times) if t >= PLAIN_EDGE)
    level = share * abs(values[start])
    for k in range(start, len(values) - 1):
        a, b = abs(values[k]), abs(values[k + 1])
        if a > level >= b:
            return times[k] + (a - level) / (a - b) * (times[k + 1] - times[k])
    raise AssertionError("the current never fell to the share")


@pytest.fixture(scope="module")
def plain(product):
    folder = product["folder"] / "plain"
    folder.mkdir()
    simulate(folder, "plain", (config.ROOT / "tests" / "cases" / "disable_release.sp").read_text())
    rows = [[float(x) for x in line.split()] for line in (folder / "release.txt").read_text().splitlines()
            if line.strip()]
    times = [row[0] for row in rows]
    te_b = [row[1] for row in rows]
    crossing = next(times[k] + (VDD / 2 - te_b[k]) / (te_b[k + 1] - te_b[k]) * (times[k + 1] - times[k])
                    for k in range(len(rows) - 1) if te_b[k] < VDD / 2 <= te_b[k + 1])
    low, high = [row[3] for row in rows], [row[5] for row in rows]
    return {"cell_rise": (release_time(times, low, product["release"]) - crossing) * 1e9,
            "cell_fall": (release_time(times, high, product["release"]) - crossing) * 1e9}


def off_pct(value, reference):
    return abs(value / reference - 1) * 100


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_disable_delay_against_plain_deck(product, plain, table):
    for value in product["disables"][table][0]:
        assert off_pct(value, plain[table]) <= DISABLE_MATCH, (table, value, plain[table])


def test_disable_plain_deck_catches_a_swapped_edge(product, plain):
    rise, fall = product["disables"]["cell_rise"], product["disables"]["cell_fall"]
    assert off_pct(rise[0][0], plain["cell_fall"]) > DISABLE_MATCH
    assert off_pct(fall[0][0], plain["cell_rise"]) > DISABLE_MATCH
    assert off_pct(rise[1][0], fall[1][0]) > DISABLE_MATCH


def test_disable_delay_takes_no_load_and_its_transition_repeats_it(product):
    tables = product["disables"]
    for edge in ("rise", "fall"):
        for row in tables[f"cell_{edge}"]:
            assert row[0] > 0 and len(set(row)) == 1
        assert tables[f"{edge}_transition"] == tables[f"cell_{edge}"]


# ----------------------------------------------------------------------
# Z capacitance against a small-signal run
# ----------------------------------------------------------------------
# Z's capacitance is the charge over the first half of each edge. Where
# the output device next to Z is on, the node behind it joins Z only
# once Z has moved far enough from its start, so two of the four half
# swings see about half the capacitance that a small signal at mid-rail
# sees. Those two stay here as listed misses; the constant-current run
# below checks the same definition.

AC_DECK = """\
* sg13g2_ebufn_2 Z with its driver off, small signal at mid-rail
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD   VDD  0 1.2
VSS   VSS  0 0
VTE   TE_B 0 1.2
VA    A    0 {level}
VZ    Z    0 DC 0.6 AC 1
XDUT  Z A TE_B VDD VSS sg13g2_ebufn_2
.option num_threads=1
.control
ac lin 1 1meg 1meg
let capacitance = -imag(i(VZ)) / (2 * pi * real(frequency))
echo "small_signal = $&capacitance"
.endc
.end
"""
FACTOR = 1.35
HALF_SWING = pytest.mark.xfail(strict=True, reason="the half swing from Z's start does not reach the node behind "
                                                   "the device that is on, which the small signal at mid-rail sees")


@pytest.mark.parametrize("level, edge", [(0, "rise"), pytest.param(0, "fall", marks=HALF_SWING),
                                         pytest.param(1, "rise", marks=HALF_SWING), (1, "fall")])
def test_z_capacitance_against_small_signal(product, level, edge):
    log = simulate(product["folder"], f"ac_{level}", AC_DECK.format(level=VDD * level))
    small_signal = measured(log, "small_signal") * 1e12
    (case,) = [c for c in product["capacitance"]["Z"]["cases"] if c["label"] == ("A" if level else "!A") + "&TE_B"]
    ratio = case[edge] / small_signal
    assert 1 / FACTOR <= ratio <= FACTOR, (edge, case[edge], small_signal)


# ----------------------------------------------------------------------
# Z capacitance against a constant current
# ----------------------------------------------------------------------
# A switch holds Z at its start rail and opens as a constant current
# takes over, so the charge that brings Z to mid-rail is the current
# times the time it takes. The current is chosen so that this time is
# near the deck's half ramp. The two levels of A differ by a factor of
# about two on each edge, so a swapped state or edge falls outside.

CURRENT_DECK = """\
* sg13g2_ebufn_2 Z with its driver off, charged by a constant current
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD   VDD  0 1.2
VSS   VSS  0 0
VTE   TE_B 0 1.2
VA    A    0 {level}
XDUT  Z A TE_B VDD VSS sg13g2_ebufn_2
VHOLD hold 0 DC {start}
VOPEN open 0 PWL(0 1 {release}n 1 {released}n 0)
SHOLD Z hold open 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
ICHARGE {source} PWL(0 0 {release}n 0 {released}n {current})
.option num_threads=1
.control
tran 0.1p 3n 0 0.1p
meas tran reached when v(Z)=0.6 cross=1 td={release}n
.endc
.end
"""
CURRENT   = 10e-6          # A
RELEASE   = 0.5            # ns
RELEASED  = 0.501          # ns
TOLERANCE = 0.05


PARTLY_JOINED = pytest.mark.xfail(strict=True, reason="the node behind the device that is on joins Z through that "
                                                      "device near its threshold, so its charge depends on the shape "
                                                      "of Z's edge; the constant current drew 6 % more than the ramp")


@pytest.mark.parametrize("level, edge", [(0, "rise"), pytest.param(0, "fall", marks=PARTLY_JOINED),
                                         pytest.param(1, "rise", marks=PARTLY_JOINED), (1, "fall")])
def test_z_capacitance_against_constant_current(product, level, edge):
    rising = edge == "rise"
    deck = CURRENT_DECK.format(level=VDD * level, start=0 if rising else VDD, release=RELEASE,
                               released=RELEASED, current=CURRENT, source="0 Z" if rising else "Z 0")
    log = simulate(product["folder"], f"current_{level}_{edge}", deck)
    # the current ramps up over the release, half of which it delivers
    charge = CURRENT * (measured(log, "reached") - (RELEASE + RELEASED) / 2 * 1e-9)
    reference = charge / (VDD / 2) * 1e12
    cases = {c["label"]: c[edge] for c in product["capacitance"]["Z"]["cases"]}
    mine = cases.pop(("A" if level else "!A") + "&TE_B")
    (other,) = cases.values()
    assert abs(mine / reference - 1) <= TOLERANCE, (mine, reference)
    assert abs(other / reference - 1) > TOLERANCE
    assert abs(2 * mine / reference - 1) > TOLERANCE
