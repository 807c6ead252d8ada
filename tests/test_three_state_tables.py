# ----------------------------------------------------------------------
# test_three_state_tables.py
# Three-state load axis, capacitance, assembly and leave-outs
# ----------------------------------------------------------------------

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, distinct_rows as rows, points
from plinth.characterise import jobs
from plinth.characterise.measure import PointResult
from plinth.characterise.plan import DISABLE, ENABLE, PlanError, plan_cell
from plinth.characterise.tables import assemble
from plinth.config import Corner
from plinth.liberty.reader import TemplateError, read_template
from plinth.liberty.writer import WriterError, render
from plinth.report import REASON_LENGTH, corner_report, shortened
from plinth.sheet import disable_left_out, write_corner

CORNER   = Corner(name="typ_1p20V_25C", models="mos_tt", vdd=1.2, temp=25.0)
CELL     = "case_ebufn"
EXTERNAL = (0.001, 0.012, 0.08)


@pytest.fixture(scope="module")
def template():
    return read_template(CASES / "ebufn.lib")


@pytest.fixture
def plan(template):
    return plan_cell(template.cell(CELL))


def timing_groups(text):
    pin = parse_liberty(text).get_group("cell", CELL).get_group("pin", "Z")
    return pin, pin.get_groups("timing")


# ----------------------------------------------------------------------
# Reader: the kit's total capacitance axis back to external load
# ----------------------------------------------------------------------

def test_reader_keeps_external_load(template):
    for timing in template.cell(CELL).pin("Z").timing:
        assert {table.index_2 for table in timing.tables.values()} == {EXTERNAL}


def test_reader_external_load_of_the_kit_ebufn_2():
    from plinth import kit
    shipped = read_template(kit.shipped_liberty("typ_1p20V_25C")).cell("sg13g2_ebufn_2")
    found = {table.index_2 for timing in shipped.pin("Z").timing for table in timing.tables.values()}
    assert found == {(0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)}


def edited(tmp_path, old, new):
    text = (CASES / "ebufn.lib").read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def test_reader_takes_capacitance_where_an_edge_has_none(tmp_path):
    path = edited(tmp_path, "      capacitance : 0.005;\n      rise_capacitance : 0.004;\n",
                  "      capacitance : 0.004;\n")
    rise = read_template(path).cell(CELL).pin("Z").timing[0].tables["cell_rise"]
    assert rise.index_2 == EXTERNAL


@pytest.mark.parametrize("old, new, message", [
    ("      capacitance : 0.005;\n      rise_capacitance : 0.004;\n      fall_capacitance : 0.006;\n", "",
     "three-state output without capacitance"),
    ("      rise_capacitance : 0.004;", "      rise_capacitance : 0.005;", "does not lie above"),
    ('index_2 ("0.005, 0.016, 0.084");', 'index_2 ("0.005, 0.016, 0.0x4");', "not a number list"),
])
def test_reader_refuses_unknown_axis(tmp_path, old, new, message):
    with pytest.raises(TemplateError, match=message):
        read_template(edited(tmp_path, old, new))


# ----------------------------------------------------------------------
# Writer: index_2 is external load plus the measured Z capacitance
# ----------------------------------------------------------------------

def test_writer_adds_own_capacitance_per_edge(template, plan):
    tables = assemble(plan, points(plan, rows))
    own = tables.capacitance["Z"]
    pin, groups = timing_groups(render(template, CORNER, [tables], "case"))
    assert float(pin["rise_capacitance"]) == pytest.approx(own["rise_capacitance"], rel=1e-5)
    assert float(pin["fall_capacitance"]) == pytest.approx(own["fall_capacitance"], rel=1e-5)
    for group in groups:
        for table in group.groups:
            edge = "rise" if table.group_name in ("cell_rise", "rise_transition") else "fall"
            written = [float(x) for x in table["index_2"][0].value.split(",")]
            assert written == pytest.approx([load + own[f"{edge}_capacitance"] for load in EXTERNAL], abs=1e-9)


def test_writer_output_read_back_gives_the_external_grid(template, plan, tmp_path):
    tables = assemble(plan, points(plan, rows))
    path = tmp_path / "back.lib"
    path.write_text(render(template, CORNER, [tables], "case"))
    back = read_template(path).cell(CELL).pin("Z")
    assert {t.index_2 for timing in back.timing for t in timing.tables.values()} == {EXTERNAL}


def test_writer_refuses_three_state_output_without_capacitance(template, plan):
    tables = assemble(plan, points(plan, rows))
    del tables.capacitance["Z"]
    with pytest.raises(WriterError, match="three-state output Z has no measured capacitance"):
        render(template, CORNER, [tables], "case")


# ----------------------------------------------------------------------
# Assembly: each three-state state gives one output edge
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, rise_state", [(ENABLE, 1), (DISABLE, 0)])
def test_three_state_tables_come_from_their_state(plan, kind, rise_state):
    tables = assemble(plan, points(plan, rows))
    pin_plan = next(p for p in plan.pins if p.kind == kind)
    group = next(g for g in tables.groups if g.timing.timing_type == kind)
    by_level = {state.level: index for index, state in enumerate(pin_plan.states)}
    assert group.tables["cell_rise"] == rows(pin_plan, by_level[rise_state], "cell_rise")
    assert group.tables["cell_fall"] == rows(pin_plan, by_level[1 - rise_state], "cell_fall")


# ----------------------------------------------------------------------
# Leave-outs: a disable failure keeps the rest, any other drops the cell
# ----------------------------------------------------------------------

def corner_write(template, plan, tmp_path, leave, reason):
    record = points(plan, rows, leave=(leave,), failed={leave: [reason]})
    return write_corner(CORNER, template, {CELL: plan}, {(CORNER.name, CELL): record}, "case", tmp_path)


def test_disable_failure_leaves_enable_arcs_written(template, plan, tmp_path):
    path, written, left_out = corner_write(template, plan, tmp_path, "TE_B-Z-disable", "p0_0_0_delay: measure failed")
    assert written == [CELL]
    assert left_out == {f"{CELL} TE_B-Z-disable": "p0_0_0_delay: measure failed"}
    _, groups = timing_groups(path.read_text())
    assert [str(g["timing_type"]) for g in groups] == ["combinational", "combinational", "three_state_enable"]


@pytest.mark.parametrize("leave", ["TE_B-Z-enable", "A-Z"])
def test_other_failure_leaves_the_cell_out(template, plan, tmp_path, leave):
    path, written, left_out = corner_write(template, plan, tmp_path, leave, "p0_0_0_delay: measure failed")
    assert written == []
    assert list(left_out) == [CELL]
    assert not path.exists()
    assert disable_left_out({CELL: plan}, written, left_out) == []


# ----------------------------------------------------------------------
# The corner report on a disable arc left out
# ----------------------------------------------------------------------

LOST = "ngspice ended by SIGKILL, and by SIGKILL again on the rerun"
REPORT_ENTRY = {"jobs": 1, "failed_jobs": [f"{CORNER.name}/{CELL}/TE_B-Z-disable"], "transients": 1,
                "simulated_ns": 1.0, "cpu_s": 1.0, "reruns": {}, "signal_reruns": {}}


LEFT_OUT = (f"The disable arc of {CELL} from TE_B to Z is left out of the Liberty file, because its job failed "
            f"with \"{LOST}\". The cell is written with its other arcs.")
MODELS   = f"build/sheets/{CORNER.name}/verilog/{CELL}.v"
WORST    = {"ps": 0.01, "where": "case"}
SDF      = {"error": None, "sdf": "case.sdf", "iopaths": 4, "conditional": 0, "tolerance_ps": 0.05,
            "rewritten": {"non_unate": 0, "three_state": 2, "no_disable": 2},
            "sdf_to_dcalc": WORST, "dcalc_to_table": WORST, "annotated": WORST}


@pytest.mark.parametrize("products, said", [
    ({}, ""),
    ({"verilog": [MODELS], "verilog_error": None, "sdf": SDF},
     " Its Verilog model gives TE_B to Z the enable delays alone. The SDF gives 0z and 1z no value on 2 "
     "three-state IOPATHs."),
    ({"verilog": [], "verilog_error": "a failure", "sdf": dict(SDF, error="a failure")}, ""),
])
def test_report_names_the_disable_arc_left_out_and_why(template, plan, tmp_path, products, said):
    """What the report says of the Verilog model and the SDF follows what was written and checked."""
    _, written, left_out = corner_write(template, plan, tmp_path, "TE_B-Z-disable", LOST)
    found = disable_left_out({CELL: plan}, written, left_out)
    assert found == [{"cell": CELL, "related": "TE_B", "output": "Z", "reason": LOST}]
    entry = dict(REPORT_ENTRY, written=written, left_out=left_out, disable_left_out=found, **products)
    lines = corner_report(CORNER, entry, "case").splitlines()
    assert LEFT_OUT + said in lines


def test_report_without_a_disable_arc_left_out_says_nothing_of_it(template, plan, tmp_path):
    _, written, left_out = corner_write(template, plan, tmp_path, "A-Z", LOST)
    text = corner_report(CORNER, dict(REPORT_ENTRY, written=written, left_out=left_out,
                                      disable_left_out=disable_left_out({CELL: plan}, written, left_out)), "case")
    assert "disable arc" not in text


@pytest.mark.parametrize("length, shown", [
    (REASON_LENGTH, "x" * (REASON_LENGTH - 10) + " abcdefghi"),        # at the limit, kept whole
    (REASON_LENGTH + 1, "x" * (REASON_LENGTH - 10) + " ..."),          # one past, cut after a word
])
def test_failure_text_is_shortened_past_its_limit(length, shown):
    text = "x" * (REASON_LENGTH - 10) + " abcdefghi" + "j" * (length - REASON_LENGTH)
    assert len(text) == length
    assert shortened(text) == shown
    assert len(shortened(text)) <= REASON_LENGTH


def test_failure_text_is_put_on_one_line():
    assert shortened("p0_1_delay: measure failed\n  target not reached") == \
        "p0_1_delay: measure failed target not reached"


def test_writer_still_refuses_when_arc_without_default(template, plan):
    tables = assemble(plan, points(plan, rows))
    tables.groups = [g for g in tables.groups if g.timing.when or g.timing.related_pin != "A"]
    with pytest.raises(WriterError, match="when arc '!TE_B' from A to Z has no default arc"):
        render(template, CORNER, [tables], "case")


# ----------------------------------------------------------------------
# Settle checks of the enable deck
# ----------------------------------------------------------------------
# The limit is 2 % of the supply, 24 mV at 1.2 V.

def three_state_job(kind, release=None):
    from plinth import kit
    template = read_template(kit.shipped_liberty("typ_1p20V_25C"))
    pin_plan = next(p for p in plan_cell(template.cell("sg13g2_ebufn_2")).pins if p.kind == kind)
    ports, _ = kit.subckt("sg13g2_ebufn_2")
    job = jobs.tristate_job("sg13g2_ebufn_2", ports, pin_plan, CORNER, (0.2, 0.8), "case", release=release)
    return job, pin_plan


def settle_check(first, last):
    job, pin_plan = three_state_job(ENABLE)
    index = next(i for i, state in enumerate(pin_plan.states) if state.level == 1)
    point = PointResult(name=f"p{index}_0_0", values={"settle_first": first, "settle_last": last})
    return job.check(point).failures


# In the state of level 1 an enable holds Z at 0 and drives it to 1.2 V.
def test_settle_within_limit():
    assert settle_check(0.0239, 1.1761) == []


@pytest.mark.parametrize("first, last, quantity", [
    (0.0241, 1.2, "settle_first"),
    (0.0, 1.1759, "settle_last"),
])
def test_settle_just_past_limit(first, last, quantity):
    (failure,) = settle_check(first, last)
    assert quantity in failure


# ----------------------------------------------------------------------
# Release checks of the disable deck
# ----------------------------------------------------------------------
# The hold source's current is positive while the cell drives 1 against
# a hold at 0, and negative while it drives 0 against a hold at 1.2 V.

RELEASE = 0.1


def release_check(level, before, after):
    job, pin_plan = three_state_job(DISABLE, RELEASE)
    index = next(i for i, state in enumerate(pin_plan.states) if state.level == level)
    point = PointResult(name=f"p{index}_0", values={"delay": 5e-11, "before": before, "after": after})
    return job.check(point).failures


@pytest.mark.parametrize("level, before, after", [
    (1, 2.2e-4, 2.19e-5),
    (0, -3.1e-4, 3.09e-5),
    (1, 1.001e-6, 0.0),
])
def test_release_within_limits(level, before, after):
    assert release_check(level, before, after) == []


@pytest.mark.parametrize("level, before, after, words", [
    (1, 2.2e-4, 2.21e-5, "back at"),
    (0, -3.1e-4, 3.11e-5, "back at"),
    (1, 0.999e-6, 0.0, "not at least"),
    (1, -2.2e-4, 0.0, "not at least"),
    (0, 2.2e-4, 0.0, "not at least"),
])
def test_release_just_past_limits(level, before, after, words):
    (failure,) = release_check(level, before, after)
    assert words in failure


def test_disable_job_needs_a_release_share():
    with pytest.raises(PlanError, match="without a release share"):
        three_state_job(DISABLE)


def test_disable_job_has_one_point_for_each_slew():
    job, pin_plan = three_state_job(DISABLE, RELEASE)
    assert job.points == [f"p{s}_{i}" for s in range(len(pin_plan.states)) for i in range(len(pin_plan.slews))]
    assert "CLOAD" not in job.render()


# ----------------------------------------------------------------------
# Grid misses beyond the whole bound
# ----------------------------------------------------------------------

def test_grid_miss_leaves_the_cell_out_at_its_corner_only(template, plan, tmp_path):
    record = {(CORNER.name, CELL): points(plan, rows)}
    reason = "grid misses the unseen-point bound by +5.25 % (+2.10 ps) after refinement"
    here = {(CELL, CORNER.name): {"A-Z": reason}}
    path, written, left_out = write_corner(CORNER, template, {CELL: plan}, record, "case", tmp_path, here)
    assert written == [] and left_out == {CELL: f"A-Z: {reason}"}
    elsewhere = {(CELL, "fast_1p65V_m40C"): {"A-Z": reason}}
    path, written, left_out = write_corner(CORNER, template, {CELL: plan}, record, "case", tmp_path, elsewhere)
    assert written == [CELL] and left_out == {}


def test_sdf_section_names_the_iopaths_without_disable_values():
    entry = dict(REPORT_ENTRY, written=[CELL], left_out={}, sdf=SDF)
    assert "2 of those give 0z and 1z no value, as the Liberty file has no disable arc for them." in \
        corner_report(CORNER, entry, "case")
    entry = dict(entry, sdf=dict(SDF, rewritten=dict(SDF["rewritten"], no_disable=0)))
    assert "no disable arc" not in corner_report(CORNER, entry, "case")
