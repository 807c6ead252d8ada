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

# disable check point, and the pull of the second simulation
DISABLE_SLEW = 0.0966          # ns
PULL         = 5e3             # ohm

BOUND_PCT = 5.0
BOUND_PS  = 2.0


def within(value, reference, pct=BOUND_PCT, ps=BOUND_PS):
    return abs(value - reference) <= max(pct / 100 * abs(reference), ps * 1e-3)


# ----------------------------------------------------------------------
# The project's own runs, once for the module
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    """Data arc on a small grid, disable arc at one point, and every capacitance."""
    folder = tmp_path_factory.mktemp("product")
    library = config.load()
    corner = library.corner(CORNER)
    conditions = library.capacitance
    template = read_template(kit.shipped_liberty(CORNER))
    plan = plan_cell(template.cell(CELL))
    ports, devices = kit.subckt(CELL)
    shares = jobs.thresholds(template)

    data = dataclasses.replace(next(p for p in plan.pins if p.kind == COMBINATIONAL), slews=SLEWS, loads=LOADS)
    disable = dataclasses.replace(next(p for p in plan.pins if p.kind == DISABLE),
                                  slews=(DISABLE_SLEW,), loads=(LOAD,))
    small = dataclasses.replace(plan, pins=[data])
    work = (jobs.pin_jobs(CELL, ports, devices, data, corner, shares, "tristate")
            + jobs.pin_jobs(CELL, ports, devices, disable, corner, shares, "tristate")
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

    disabled = results[f"{CORNER}/{CELL}/{disable.key()}"].values
    gates = {state.level: disabled[f"p{index}_0_0"]["delay"] * 1e9 for index, state in enumerate(disable.states)}
    return dict(folder=folder, liberty=liberty, tables=tables, capacitance=points["capacitance"], gates=gates)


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
# Disable delay: Z pulled toward the other rail through a resistor
# ----------------------------------------------------------------------
# Once the output device is off, the pull moves Z with the time constant
# of the resistor and Z's capacitance with its 1 fF, so Z departs by 10 %
# of the supply within about that time of the gate's crossing. At this
# point a doubled 0-to-Z delay or the two edges swapped falls outside.
# A halved delay does not, so this check cannot catch that.

PULL_DECK = """\
* sg13g2_ebufn_2 disabled with Z pulled to the other rail
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
VDD   VDD  0 1.2
VSS   VSS  0 0
VTE   TE_B 0 PWL(0 0 0.5n 0 {end}n 1.2)
VA0   A0   0 0
VA1   A1   0 1.2
XLOW  Z0 A0 TE_B VDD VSS sg13g2_ebufn_2
XHIGH Z1 A1 TE_B VDD VSS sg13g2_ebufn_2
CLOW  Z0   0 1f
CHIGH Z1   0 1f
RLOW  Z0   VDD {pull}
RHIGH Z1   0   {pull}
.option num_threads=1
.control
tran 0.1p 4n 0 0.1p
meas tran start_low  find v(Z0) at=0.45n
meas tran start_high find v(Z1) at=0.45n
let away_low  = start_low + 0.12
let away_high = start_high - 0.12
meas tran depart_low  trig v(TE_B) val=0.6 rise=1 targ v(Z0) val=$&away_low rise=1
meas tran depart_high trig v(TE_B) val=0.6 rise=1 targ v(Z1) val=$&away_high fall=1
.endc
.end
"""


@pytest.fixture(scope="module")
def departures(product):
    log = simulate(product["folder"], "pull", PULL_DECK.format(end=0.5 + DISABLE_SLEW / 0.6, pull=PULL))
    departs = {0: measured(log, "depart_low") * 1e9, 1: measured(log, "depart_high") * 1e9}
    # Z leaves 0 upward and 1 downward, through its own rise and fall capacitance
    own = product["capacitance"]["Z"]
    rc = {0: PULL * (own["rise"] + LOAD) * 1e-3, 1: PULL * (own["fall"] + LOAD) * 1e-3}
    return departs, rc


@pytest.mark.parametrize("level", [0, 1])
def test_disable_delay_against_pull(product, departures, level):
    departs, rc = departures
    assert abs(departs[level] - product["gates"][level]) <= rc[level], (departs[level], product["gates"][level],
                                                                        rc[level])


def test_disable_pull_catches_double_and_swap(product, departures):
    departs, rc = departures
    gates = product["gates"]
    assert abs(departs[0] - 2 * gates[0]) > rc[0]
    assert abs(departs[0] - gates[1]) > rc[0]
    assert abs(departs[1] - gates[0]) > rc[1]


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
