# ----------------------------------------------------------------------
# test_reader.py
# Template reader: attributes kept, table values dropped
# ----------------------------------------------------------------------

import dataclasses
import re

import pytest

from conftest import CASES
from plinth.liberty.reader import TemplateError, parse_file, read_template, table_rows, template_axes

SMALL = CASES / "small.lib"


@pytest.fixture(scope="module")
def template():
    return read_template(SMALL)


# ----------------------------------------------------------------------
# What the template holds
# ----------------------------------------------------------------------

def test_header(template):
    header = dict(template.header)
    assert template.name == "case_small"
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == "1, pf"
    assert header["slew_derate_from_library"] == "1"
    assert header["slew_lower_threshold_pct_rise"] == "20"
    assert header["slew_upper_threshold_pct_fall"] == "80"
    assert header["input_threshold_pct_rise"] == "50"
    assert "revision" not in header
    assert template.forms["capacitive_load_unit"] == "complex"
    assert template.forms["time_unit"] == "quoted"
    assert template.forms["delay_model"] == "plain"


def test_lookup_template(template):
    lookup = template.lookups["delay_3x3"]
    assert (lookup.variable_1, lookup.variable_2) == ("input_net_transition", "total_output_net_capacitance")
    assert (lookup.index_1, lookup.index_2) == ((0.02, 0.15, 0.9), (0.001, 0.012, 0.08))
    assert list(template.lookups) == ["delay_3x3"]


def test_inverter(template):
    cell = template.cell("case_inv")
    assert list(template.cells) == ["case_inv", "case_nor2"]
    assert (cell.area, cell.attributes) == (5.44, {"cell_footprint": ("inv", "quoted")})
    assert cell.inputs() == ["A"]
    assert cell.pin("A").limits == {"max_transition": 2.5}
    output = cell.pin("Y")
    assert (output.function, output.limits) == ("!A", {"max_capacitance": 0.31})
    (arc,) = output.timing
    assert (arc.related_pin, arc.timing_type, arc.timing_sense) == ("A", "combinational", "negative_unate")
    assert (arc.when, arc.sdf_cond, arc.sdf_edges) == (None, None, None)
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert arc.tables["cell_rise"].index_1 == (0.02, 0.15, 0.9)
    assert arc.tables["fall_transition"].index_2 == (0.001, 0.012, 0.08)


def test_two_input_cell_with_when(template):
    output = template.cell("case_nor2").pin("Y")
    assert output.function == "!(A | B)"
    assert [(t.related_pin, t.when) for t in output.timing] == [("A", None), ("A", "!B"), ("B", None)]
    conditional = output.timing[1]
    assert conditional.sdf_cond == "B == 1'b0"
    assert conditional.sdf_edges == "both_edges"
    assert conditional.timing_sense == "negative_unate"
    assert conditional.key() == ("A", "combinational", "!B")
    assert conditional.tables["cell_fall"].index_1 == (0.02, 0.2, 1.1)
    assert conditional.tables["cell_fall"].index_2 == (0.001, 0.01, 0.06)


# ----------------------------------------------------------------------
# No table value in the template
# ----------------------------------------------------------------------

INDEX = {"index_1", "index_2"}
NUMBER_LIST = re.compile(r"^\s*-?[\d.eE+-]+(\s*,\s*-?[\d.eE+-]+){2,}\s*$")


def walk(item, name, found):
    """Every (field name, object) pair under item."""
    found.append((name, item))
    if dataclasses.is_dataclass(item):
        for entry in dataclasses.fields(item):
            walk(getattr(item, entry.name), entry.name, found)
    elif isinstance(item, dict):
        for key, value in item.items():
            walk(value, str(key), found)
    elif isinstance(item, (list, tuple)):
        for value in item:
            walk(value, name, found)
    return found


def test_template_holds_no_table_value(template):
    found = walk(template, "template", [])
    assert len(found) > 100
    assert not [name for name, _ in found if name == "values"]
    for name, item in found:
        if isinstance(item, (list, tuple)) and item and all(isinstance(x, (int, float)) for x in item):
            assert name in INDEX, f"number sequence under {name}: {item}"
        if isinstance(item, str):
            assert not NUMBER_LIST.match(item), f"number list under {name}: {item}"


# ----------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(TemplateError, match="absent.lib"):
        read_template(tmp_path / "absent.lib")


def test_truncated_file_raises(tmp_path):
    path = tmp_path / "truncated.lib"
    text = SMALL.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(TemplateError, match="truncated.lib"):
        read_template(path)


GARBLED = [
    ("unbalanced brace",   "    pin (B) {\n",               "    pin (B)\n"),
    ("extra brace",        "  cell (case_nor2) {",          "  }\n  cell (case_nor2) {"),
    ("attribute no colon", 'time_unit : "1ns";',            'time_unit "1ns";'),
    ("no related pin",     'related_pin : "B";',           ""),
    ("no direction",       "direction : input;",           ""),
    ("empty area",         "area : 5.44;",                 "area : ;"),
    ("empty direction",    "direction : input;",           "direction : ;"),
    ("empty header value", "default_max_transition : 2.5;", "default_max_transition : ;"),
]


@pytest.mark.parametrize("label, good, bad", GARBLED)
def test_garbled_file_raises_naming_the_file(tmp_path, label, good, bad):
    text = SMALL.read_text()
    assert good in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(good, bad, 1))
    with pytest.raises(TemplateError, match="garbled.lib"):
        read_template(path)


# ----------------------------------------------------------------------
# Tables of a written file
# ----------------------------------------------------------------------

WRITTEN = """\
library (case) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (slew_1) {
    variable_1 : input_net_transition;
  }
  cell (one) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.11, 0.12", "0.21, 0.22");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1");
          index_2 ("0.01, 0.02");
          values ("0.31, 0.32");
        }
      }
    }
  }
}
"""


def test_table_rows_and_template_axes(tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(WRITTEN)
    library = parse_file(path, TemplateError)
    timing = library.get_group("cell", "one").get_group("pin", "Y").get_groups("timing")[0]
    rise, fall = (next(t for t in timing.groups if t.group_name == name) for name in ("cell_rise", "cell_fall"))
    assert table_rows(rise) == [(0.11, 0.12), (0.21, 0.22)]
    assert table_rows(fall) == [(0.31, 0.32)]
    assert template_axes(library) == {"delay_2x2": ("input_net_transition", "total_output_net_capacitance"),
                                      "slew_1": ("input_net_transition", None)}


def test_parse_file_fails_with_the_callers_error(tmp_path):
    with pytest.raises(KeyError, match="No such file"):
        parse_file(tmp_path / "absent.lib", KeyError)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(WRITTEN[:120])
    with pytest.raises(KeyError, match="not a readable Liberty file"):
        parse_file(garbled, KeyError)
