# ----------------------------------------------------------------------
# test_quiet_start.py
# Edges from rest against plain second decks
# ----------------------------------------------------------------------
# Each row sets a table entry against a plain deck in tests/cases whose
# measured edge starts from the DC operating point. The bound is the
# whole one, 5 % or 2 ps, whichever is larger.

import dataclasses

import pytest

from conftest import figures, looked_up, measured, share, simulate
from plinth import config, kit
from plinth.characterise import jobs
from plinth.characterise.plan import COMBINATIONAL, plan_cell
from plinth.characterise.tables import assemble
from plinth.liberty.reader import TemplateError, parse_file, read_template, written_arcs
from plinth.liberty.writer import write
from plinth.run import run_jobs

SAMPLE = config.ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# ebufn_2 at typ_1p20V_25C
EBUFN         = "sg13g2_ebufn_2"
TYPICAL_VDD   = 1.2
ENABLE_SLEW   = 0.7964         # ns
ENABLE_LOAD   = 0.001          # pF, external
ENABLE        = ("TE_B", "Z", "three_state_enable", "")

# xnor2_1 at slow_1p08V_125C
XNOR          = "sg13g2_xnor2_1"
SLOW          = "slow_1p08V_125C"
SLOW_VDD      = 1.08
XNOR_SLEWS    = (0.0186, 0.0381)   # ns
XNOR_LOADS    = (0.0024, 0.0038)   # pF
XNOR_SLEW     = 0.0186
XNOR_LOAD     = 0.0024
WHEN_A        = ("B", "Y", "combinational", "A")
WHEN_NOT_A    = ("B", "Y", "combinational", "!A")
DEFAULT       = ("B", "Y", "combinational", "")

# a plain deck's output before and after its edge, as a share of the supply
SETTLED = 0.01


# ----------------------------------------------------------------------
# Committed sample
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def sample():
    # The reader takes Z's written capacitance for each edge off index_2,
    # so an external load here stands for that load plus Z's capacitance.
    return written_arcs(parse_file(SAMPLE, TemplateError), SAMPLE, TemplateError)


# ----------------------------------------------------------------------
# Row (a): ebufn_2 enable, Z rises, typ_1p20V_25C
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def enable(tmp_path_factory):
    log = simulate(tmp_path_factory.mktemp("enable"), "quiet_enable")
    assert abs(measured(log, "held")) <= SETTLED * TYPICAL_VDD, "Z not held low before the edge"
    assert abs(measured(log, "settled") - TYPICAL_VDD) <= SETTLED * TYPICAL_VDD, "Z not settled high"
    return measured(log, "enable_rise") * 1e9


def test_enable_rise_against_plain_deck(sample, enable):
    value = looked_up(sample, EBUFN, ENABLE, "cell_rise", ENABLE_SLEW, ENABLE_LOAD)
    assert share(value, enable) <= 1, figures(value, enable)


def test_enable_plain_deck_catches_a_swapped_edge(sample, enable):
    value = looked_up(sample, EBUFN, ENABLE, "cell_fall", ENABLE_SLEW, ENABLE_LOAD)
    assert share(value, enable) > 1, figures(value, enable)


# ----------------------------------------------------------------------
# Row (b): xnor2_1 B falling with A high, Y falls, slow_1p08V_125C
# ----------------------------------------------------------------------
# No written library of this corner is committed, so the project's own
# code runs B's arc on a small grid that holds the point.

@pytest.fixture(scope="module")
def product(tmp_path_factory):
    folder = tmp_path_factory.mktemp("product")
    library = config.load()
    corner = library.corner(SLOW)
    template = read_template(kit.shipped_liberty(SLOW))
    plan = plan_cell(template.cell(XNOR))
    ports, _ = kit.subckt(XNOR)
    shares = jobs.thresholds(template)

    pin_plan = next(p for p in plan.pins if p.kind == COMBINATIONAL and p.related == "B")
    pin_plan = dataclasses.replace(pin_plan, slews=XNOR_SLEWS, loads=XNOR_LOADS)
    small = dataclasses.replace(plan, pins=[pin_plan])
    work = (jobs.pin_jobs(XNOR, ports, pin_plan, corner, shares, "quiet")
            + [jobs.capacitance_job(XNOR, ports, small, corner, shares, library.capacitance, "quiet")])
    results = run_jobs(work, folder / "runs", workers=2)
    failed = {r.name: r.failures[:3] for r in results if not r.ok}
    assert not failed, failed

    tables = assemble(small, jobs.cell_points(small, corner, results, "quiet"))
    assert not tables.left_out, tables.left_out
    path = folder / "xnor2.lib"
    write(path, template, corner, [tables], "quiet")
    return written_arcs(parse_file(path, TemplateError), path, TemplateError)


@pytest.fixture(scope="module")
def xnor_fall(tmp_path_factory):
    log = simulate(tmp_path_factory.mktemp("xnor"), "quiet_xnor2")
    assert abs(measured(log, "held") - SLOW_VDD) <= SETTLED * SLOW_VDD, "Y not high before the edge"
    assert abs(measured(log, "settled")) <= SETTLED * SLOW_VDD, "Y not settled low"
    return measured(log, "fall_delay") * 1e9


@pytest.mark.parametrize("key", [WHEN_A, DEFAULT], ids=["when A", "default"])
def test_xnor_fall_against_plain_deck(product, xnor_fall, key):
    value = looked_up(product, XNOR, key, "cell_fall", XNOR_SLEW, XNOR_LOAD)
    assert share(value, xnor_fall) <= 1, figures(value, xnor_fall)


# Y's rise with A high lies only 1.11 bounds from this fall at the point,
# too near to tell a swapped edge apart, so the check takes the other
# side state, where B is negative unate and Y falls as B rises.

def test_xnor_plain_deck_catches_a_wrong_sense(product, xnor_fall):
    value = looked_up(product, XNOR, WHEN_NOT_A, "cell_fall", XNOR_SLEW, XNOR_LOAD)
    assert share(value, xnor_fall) > 1, figures(value, xnor_fall)


# ----------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("log", ["held = 0.0\n", "enable_rise = failed\n", "enable_rise = nan\n"],
                         ids=["missing", "failed", "not finite"])
def test_measure_that_is_missing_or_no_number_fails(log):
    with pytest.raises(AssertionError):
        measured(log, "enable_rise")


@pytest.mark.parametrize("cell, key, table", [
    ("sg13g2_absent_1", ENABLE,                                   "cell_rise"),
    (EBUFN,             ("TE_B", "Z", "three_state_enable", "A"), "cell_rise"),
    (EBUFN,             ENABLE,                                   "rise_power"),
], ids=["cell", "arc", "table"])
def test_missing_table_fails(sample, cell, key, table):
    with pytest.raises(AssertionError):
        looked_up(sample, cell, key, table, ENABLE_SLEW, ENABLE_LOAD)
