# ----------------------------------------------------------------------
# test_writer.py
# Liberty writer: refusals, read-back, atomic write
# ----------------------------------------------------------------------

import json
from dataclasses import replace

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, distinct_rows as rows, points
from plinth.characterise.plan import plan_cell
from plinth.characterise.tables import assemble
from plinth.config import Corner
from plinth.liberty.model import DELAY_TABLES
from plinth.liberty.reader import read_template
from plinth.liberty.writer import WriterError, render, write

CORNER = Corner(name="typ_1p20V_25C", models="mos_tt", vdd=1.2, temp=25.0)


@pytest.fixture(scope="module")
def template():
    return read_template(CASES / "small.lib")


@pytest.fixture
def cells(template):
    measured = []
    for name in template.cells:
        plan = plan_cell(template.cell(name))
        measured.append(assemble(plan, points(plan, rows)))
    return measured


def nor2(cells):
    return next(c for c in cells if c.cell == "case_nor2")


# ----------------------------------------------------------------------
# Refusals (R6)
# ----------------------------------------------------------------------

def test_when_arc_without_default_is_refused(template, cells, tmp_path):
    tables = nor2(cells)
    tables.groups = [g for g in tables.groups if not (g.timing.related_pin == "A" and not g.timing.when)]
    assert [g.timing.when for g in tables.groups] == ["!B", None]
    with pytest.raises(WriterError, match="case_nor2: when arc '!B' from A to Y has no default arc"):
        write(tmp_path / "out.lib", template, CORNER, cells, "case")
    assert list(tmp_path.iterdir()) == []


def test_when_arc_with_default_of_another_pin_is_refused(template, cells):
    tables = nor2(cells)
    default_b = next(g for g in tables.groups if g.timing.related_pin == "B")
    when_a = next(g for g in tables.groups if g.timing.when)
    tables.groups = [when_a, default_b]
    with pytest.raises(WriterError, match="no default arc"):
        render(template, CORNER, cells, "case")


def test_left_out_pin_with_a_group_present_is_refused(template, cells, tmp_path):
    nor2(cells).left_out["B-Y"] = ["p0_0_0_cr: not printed"]
    with pytest.raises(WriterError, match="arcs B-Y are left out"):
        write(tmp_path / "out.lib", template, CORNER, cells, "case")
    assert list(tmp_path.iterdir()) == []


def test_left_out_pin_written_without_its_groups(template, cells):
    tables = nor2(cells)
    tables.left_out["A-Y"] = ["p0_0_0_cr: not printed"]
    tables.groups = [g for g in tables.groups if g.timing.related_pin != "A"]
    back = parse_liberty(render(template, CORNER, cells, "case"))
    pin = back.get_group("cell", "case_nor2").get_group("pin", "Y")
    assert [t["related_pin"].value for t in pin.get_groups("timing")] == ["B"]


def test_input_without_capacitance_is_refused(template, cells):
    del nor2(cells).capacitance["B"]
    with pytest.raises(WriterError, match="input B has no measured capacitance"):
        render(template, CORNER, cells, "case")


# ----------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------

def test_read_back_attributes(template, cells, tmp_path):
    path = tmp_path / "out.lib"
    write(path, template, CORNER, cells, "case")
    back = read_template(path)
    assert list(back.cells) == list(template.cells)
    for name, cell in template.cells.items():
        for pin in cell.pins:
            again = back.cell(name).pin(pin.name)
            assert (again.direction, again.function, again.limits) == (pin.direction, pin.function, pin.limits)
            assert len(again.timing) == len(pin.timing)
            for old, new in zip(pin.timing, again.timing):
                assert replace(new, tables={}) == replace(old, tables={})
                for table in DELAY_TABLES:
                    # a grid other than its template's gets a template of its own
                    written, shipped = new.tables[table], old.tables[table]
                    assert (written.index_1, written.index_2) == (shipped.index_1, shipped.index_2)
                    lookup, origin = back.lookups[written.template], template.lookups[shipped.template]
                    assert (lookup.variable_1, lookup.variable_2) == (origin.variable_1, origin.variable_2)
                    assert (lookup.index_1, lookup.index_2) == (written.index_1, written.index_2)
    header = dict(back.header)
    for key, value in template.header:
        assert header[key] == value


def test_read_back_values_to_six_digits(template, cells, tmp_path):
    path = tmp_path / "out.lib"
    write(path, template, CORNER, cells, "case")
    library = parse_liberty(path.read_text())
    count = 0
    for tables in cells:
        pin = library.get_group("cell", tables.cell).get_group("pin", "Y")
        timings = pin.get_groups("timing")
        assert len(timings) == len(tables.groups)
        for group, written in zip(tables.groups, timings):
            assert written["related_pin"].value == group.timing.related_pin
            for name in DELAY_TABLES:
                read = written.get_group(name).get_array("values")
                expected = group.tables[name]
                assert read.shape == (len(expected), len(expected[0]))
                for i, row in enumerate(expected):
                    for j, value in enumerate(row):
                        assert read[i][j] == float(f"{value:.6g}")
                        assert read[i][j] == pytest.approx(value, rel=5e-6)
                        count += 1
    assert count == 4 * 9 * 4


def test_write_leaves_no_partial_and_writes_sides(template, cells, tmp_path):
    path = tmp_path / "lib" / "out.lib"
    write(path, template, CORNER, cells, "case")
    assert sorted(p.name for p in path.parent.iterdir()) == ["out.lib", "out.sides.json"]
    sides = json.loads((path.parent / "out.sides.json").read_text())
    assert set(sides) == {"case_inv", "case_nor2"}
    arcs = [(a["related_pin"], a["when"]) for a in sides["case_nor2"]]
    assert arcs == [("A", ""), ("A", "!B"), ("B", "")]
    assert sides["case_inv"][0]["winners"]["cell_rise"][0][0] == "-, A fall"
