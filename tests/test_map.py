# ----------------------------------------------------------------------
# test_map.py
# Yosys mapping of the sample design
# ----------------------------------------------------------------------

import re

import pytest

from plinth.config import ROOT
from plinth.datasheet import map as mapping

SAMPLE   = ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CI_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xnor2_1", "sg13g2_ebufn_2", "sg13g2_buf_8")

BUS = """\
12. Executing CHECK pass (checking for obvious problems).
Checking module sample...
Warning: multiple conflicting drivers for sample.\\bus:
    port Z[0] of cell _185_ (sg13g2_ebufn_2)
    port Z[0] of cell _186_ (sg13g2_ebufn_2)
Found and reported 1 problems.
"""


def without_cell(text, cell):
    """Library text with one cell group cut out."""
    start = text.index(f'cell ("{cell}")') if f'cell ("{cell}")' in text else text.index(f"cell ({cell})")
    depth, index = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
        if depth == 0:
            return text[:start] + text[index:]


# ----------------------------------------------------------------------
# Check report
# ----------------------------------------------------------------------

def test_bus_of_three_state_drivers_is_allowed():
    assert mapping.check_report(BUS) == ["sample.\\bus"]


def test_clean_check_has_no_bus():
    text = "Checking module sample...\nFound and reported 0 problems.\n"
    assert mapping.check_report(text) == []


def test_bus_with_a_plain_driver_fails():
    text = BUS.replace("_186_ (sg13g2_ebufn_2)", "_186_ (sg13g2_inv_1)").replace("port Z[0] of cell _186_",
                                                                                "port Y[0] of cell _186_")
    with pytest.raises(mapping.MapError, match="conflicting drivers"):
        mapping.check_report(text)


def test_bus_with_one_driver_listed_fails():
    text = BUS.replace("    port Z[0] of cell _186_ (sg13g2_ebufn_2)\n", "")
    with pytest.raises(mapping.MapError, match="conflicting drivers"):
        mapping.check_report(text)


def test_other_warning_fails():
    text = BUS.replace("Found and reported 1", "Warning: wire sample.x is used but has no driver.\n"
                                             "Found and reported 2")
    with pytest.raises(mapping.MapError, match="no driver"):
        mapping.check_report(text)


def test_count_that_disagrees_fails():
    with pytest.raises(mapping.MapError, match="reported 2 problems, 1 were read"):
        mapping.check_report(BUS.replace("reported 1 problems", "reported 2 problems"))


@pytest.mark.parametrize("text", ["", "garbled\n"])
def test_empty_or_garbled_check_fails(text):
    with pytest.raises(mapping.MapError, match="empty or unreadable"):
        mapping.check_report(text)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

NETLIST = """\
module sample(a, y);
  input a;
  output y;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(_0_)
  );
  sg13g2_buf_8 _2_ (
    .A(_0_),
    .X(y)
  );
endmodule
"""


def test_netlist_cells_are_counted(tmp_path):
    path = tmp_path / "sample.v"
    path.write_text(NETLIST)
    assert mapping.netlist_cells(path) == {"sg13g2_inv_1": 1, "sg13g2_buf_8": 1}


def test_netlist_of_two_modules_fails(tmp_path):
    path = tmp_path / "sample.v"
    path.write_text(NETLIST + NETLIST.replace("module sample", "module other"))
    with pytest.raises(mapping.MapError, match="cannot read .endmodule module other"):
        mapping.netlist_cells(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mapping.MapError, match="No such file"):
        mapping.netlist_cells(tmp_path / "sample.v")


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n}\n")
    with pytest.raises(mapping.MapError, match="no cell group"):
        mapping.library_cells(path)


# ----------------------------------------------------------------------
# Real mapping
# ----------------------------------------------------------------------

def test_sample_maps_to_every_ci_cell(tmp_path):
    mapped = mapping.map_design(SAMPLE, tmp_path, required=CI_CELLS)
    assert set(mapped.cells) == set(CI_CELLS)
    assert mapped.three_state and mapped.buses == ["sample.\\bus"]
    assert mapped.cells["sg13g2_ebufn_2"] == 2
    netlist = mapped.netlist.read_text()
    assert not re.search(r"\\\$", netlist), "private names are renamed"


def test_library_without_three_state_cell_maps_the_bus_as_logic(tmp_path):
    library = tmp_path / "no_ebufn.lib"
    library.write_text(without_cell(SAMPLE.read_text(), "sg13g2_ebufn_2"))
    mapped = mapping.map_design(library, tmp_path / "map", required=CI_CELLS)
    assert "sg13g2_ebufn_2" not in mapped.cells
    assert not mapped.three_state and mapped.buses == []
    assert set(mapped.cells) == set(CI_CELLS) - {"sg13g2_ebufn_2"}


def test_library_without_a_nand_fails(tmp_path):
    # ABC asserts in its mapper on such a library (design review, R3)
    library = tmp_path / "no_nand.lib"
    library.write_text(without_cell(SAMPLE.read_text(), "sg13g2_nand2_1"))
    with pytest.raises(mapping.MapError, match="ABC failed"):
        mapping.map_design(library, tmp_path / "map", required=CI_CELLS)
