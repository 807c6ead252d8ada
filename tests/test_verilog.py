# ----------------------------------------------------------------------
# test_verilog.py
# Verilog specify models: table entries and parse-back
# ----------------------------------------------------------------------

import copy
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import without_timing
from plinth import kit
from plinth.config import ROOT
from plinth.datasheet.verilog import (DELAY_MATCH, SLEW, VerilogError, check_model, entry, parse_specify,
                                      paths, verilog_expression, write_models, written_tables)
from plinth.liberty.reader import read_template

SAMPLE = ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS  = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xnor2_1", "sg13g2_ebufn_2", "sg13g2_buf_8"]


@pytest.fixture(scope="module")
def template():
    return read_template(kit.shipped_liberty("typ_1p20V_25C"))


@pytest.fixture(scope="module")
def written():
    return written_tables(SAMPLE)


@pytest.fixture
def models(tmp_path, template):
    found = write_models(tmp_path / "verilog", template, CELLS, SAMPLE, "typ_1p20V_25C", "case")
    return {path.stem: path for path in found}


def expected(template, written, cell):
    return paths(template.cell(cell), written)


def edit(path, old, new):
    source = path.read_text()
    assert old in source
    path.write_text(source.replace(old, new, 1))


# ----------------------------------------------------------------------
# Correct models
# ----------------------------------------------------------------------

def test_every_model_reads_back(models, template, written):
    assert sorted(models) == sorted(CELLS)
    counts = {cell: check_model(models[cell], expected(template, written, cell)) for cell in CELLS}
    assert counts == {"sg13g2_inv_1": 1, "sg13g2_nand2_1": 2, "sg13g2_xnor2_1": 6,
                      "sg13g2_ebufn_2": 2, "sg13g2_buf_8": 1}


def test_delay_is_the_entry_at_the_named_point(written):
    """inv_1 at 0.174 ns and the third shipped load, 0.039 pF, found by position in the file."""
    slews, loads, values = written["sg13g2_inv_1"][("A", "Y", "combinational", "")]["cell_rise"]
    i, j = slews.index(SLEW), loads.index(0.039)
    source = SAMPLE.read_text()
    assert f"{values[i][j]:.6g}" in source
    assert entry(written["sg13g2_inv_1"][("A", "Y", "combinational", "")], "cell_rise", 0.039, "case") == values[i][j]


def test_three_state_path_takes_enable_and_disable_entries(template, written):
    """The six delays of TE_B to Z are 01, 10, 0z, z1, 1z, z0 from the enable and disable tables."""
    (path,) = [p for p in expected(template, written, "sg13g2_ebufn_2") if p.source == "TE_B"]
    arcs = written["sg13g2_ebufn_2"]
    enable, disable = arcs[("TE_B", "Z", "three_state_enable", "")], arcs[("TE_B", "Z", "three_state_disable", "")]
    load = template.cell("sg13g2_ebufn_2").pin("Z").timing[0].tables["cell_rise"].index_2[2]
    want = [entry(enable, "cell_rise", load, "e"), entry(enable, "cell_fall", load, "e"),
            entry(disable, "cell_rise", load, "d"), entry(enable, "cell_rise", load, "e"),
            entry(disable, "cell_fall", load, "d"), entry(enable, "cell_fall", load, "e")]
    assert [t for t, _, _ in path.delays] == ["01", "10", "0z", "z1", "1z", "z0"]
    assert [v for _, v, _ in path.delays] == want


def test_when_arcs_become_conditional_paths(template, written):
    found = {p.condition for p in expected(template, written, "sg13g2_xnor2_1")}
    assert found == {None, "B == 1'b1", "B == 1'b0", "A == 1'b1", "A == 1'b0"}


def test_functions_in_verilog():
    assert verilog_expression("!(A^B)") == "~(A ^ B)"
    assert verilog_expression("(!S*A0)+(S*A1)") == "(~S & A0) | (S & A1)"
    assert verilog_expression("!(!A_N*B*C)") == "~(~A_N & B & C)"
    assert verilog_expression("A") == "A"


def test_models_compile_with_icarus(models):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH, so the models cannot be compiled"
    for cell, path in models.items():
        run = subprocess.run([iverilog, "-g2005", "-o", "/dev/null", str(path)], capture_output=True, text=True)
        assert run.returncode == 0 and not run.stderr.strip(), f"{cell}: {run.stderr}"


# ----------------------------------------------------------------------
# Misses
# ----------------------------------------------------------------------

def shifted(models, template, written, delta):
    path = models["sg13g2_inv_1"]
    (want,) = expected(template, written, "sg13g2_inv_1")
    value = want.delays[0][1]
    edit(path, f"= ({value:.6g},", f"= ({value + delta!r},")
    return check_model(path, [want])


def test_delay_one_ps_off_fails(models, template, written):
    with pytest.raises(VerilogError, match="01 is"):
        shifted(models, template, written, 0.001)


def test_delay_just_past_the_match_fails(models, template, written):
    with pytest.raises(VerilogError, match="01 is"):
        shifted(models, template, written, 1.1 * DELAY_MATCH)


def test_delay_just_inside_the_match_passes(models, template, written):
    assert shifted(models, template, written, 0.9 * DELAY_MATCH) == 1


def test_missing_path_fails(models, template, written):
    path = models["sg13g2_xnor2_1"]
    lines = [line for line in path.read_text().splitlines() if "if (B == 1'b0)" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(VerilogError, match="paths missing"):
        check_model(path, expected(template, written, "sg13g2_xnor2_1"))


def test_extra_path_fails(models, template, written):
    path = models["sg13g2_nand2_1"]
    edit(path, "  endspecify", "    if (B == 1'b1) (A => Y) = (0.1, 0.1);\n  endspecify")
    with pytest.raises(VerilogError, match="not in the Liberty file"):
        check_model(path, expected(template, written, "sg13g2_nand2_1"))


def test_repeated_path_fails(models, template, written):
    path = models["sg13g2_inv_1"]
    (want,) = expected(template, written, "sg13g2_inv_1")
    line = next(line for line in path.read_text().splitlines() if "(A => Y)" in line)
    edit(path, "  endspecify", line + "\n  endspecify")
    with pytest.raises(VerilogError, match="given twice"):
        check_model(path, [want])


def test_fewer_delays_fail(models, template, written):
    path = models["sg13g2_ebufn_2"]
    source = path.read_text()
    line = next(line for line in source.splitlines() if "(TE_B => Z)" in line)
    values = line.split("= (")[1].split(")")[0]
    edit(path, values, ", ".join(values.split(", ")[:2]))
    with pytest.raises(VerilogError, match="has 2 delays, not 6"):
        check_model(path, expected(template, written, "sg13g2_ebufn_2"))


@pytest.mark.parametrize("old, new", [
    ("(A => Y) =", "(A -> Y) ="),        # not a parallel path
    (");  //", ")   //"),                 # a lost semicolon
    ("  endspecify", "  endspecfy"),      # no end of the block
    ("(0.", "(0.x"),                      # not a number
])
def test_garbled_specify_fails(models, template, written, old, new):
    path = models["sg13g2_inv_1"]
    edit(path, old, new)
    with pytest.raises(VerilogError):
        check_model(path, expected(template, written, "sg13g2_inv_1"))


def test_missing_model_fails(tmp_path, template, written):
    with pytest.raises(VerilogError, match="No such file"):
        check_model(tmp_path / "sg13g2_inv_1.v", expected(template, written, "sg13g2_inv_1"))


def test_no_specify_block_fails():
    with pytest.raises(VerilogError, match="0 specify blocks"):
        parse_specify("module m (Y, A); assign Y = A; endmodule", "case")


# ----------------------------------------------------------------------
# A corner without ebufn_2's disable arc
# ----------------------------------------------------------------------
# The sample with its disable group taken out, as a failed disable job
# leaves the written file.

THREE_STATE = "sg13g2_ebufn_2"
ENABLE_KEY  = ("TE_B", "Z", "three_state_enable", "")
DISABLE_KEY = ("TE_B", "Z", "three_state_disable", "")

# Takes Z through z1, 1z, z0 and 0z; each change prints its delay in ps
BENCH = """\
`timescale 1ps/1ps
module bench;
  reg A, TE_B;
  wire Z;
  sg13g2_ebufn_2 unit (Z, A, TE_B);
  initial begin
    A = 1; TE_B = 1; #5000;
    TE_B = 0; #5000;
    TE_B = 1; #5000;
    A = 0; #5000;
    TE_B = 0; #5000;
    TE_B = 1; #5000;
    $finish;
  end
  always @(Z) if ($time > 5000) $display("%b %0t", Z, $time % 5000);
endmodule
"""


@pytest.fixture
def enable_only(tmp_path):
    liberty = tmp_path / SAMPLE.name
    liberty.write_text(without_timing(SAMPLE.read_text(), THREE_STATE, "three_state_disable"))
    return liberty


def test_path_without_disable_arc_gives_the_enable_pair(tmp_path, template, enable_only):
    written = written_tables(enable_only)
    assert DISABLE_KEY not in written[THREE_STATE] and ENABLE_KEY in written[THREE_STATE]
    (model,) = write_models(tmp_path / "verilog", template, [THREE_STATE], enable_only, "typ_1p20V_25C", "case")
    (path,) = [p for p in expected(template, written, THREE_STATE) if p.source == "TE_B"]
    load = template.cell(THREE_STATE).pin("Z").timing[0].tables["cell_rise"].index_2[2]
    enable = written[THREE_STATE][ENABLE_KEY]
    assert path.enable_only
    assert [(t, v) for t, v, _ in path.delays] == [("z1", entry(enable, "cell_rise", load, "e")),
                                                  ("z0", entry(enable, "cell_fall", load, "e"))]
    assert check_model(model, expected(template, written, THREE_STATE)) == 2
    source = model.read_text()
    assert "no disable arc from TE_B to Z" in source
    assert "Verilog gives 0z the first and 1z the second" in source
    line = next(line for line in source.splitlines() if "(TE_B => Z) = (" in line)
    assert line.endswith("// z1,z0")


def test_enable_pair_gives_0z_the_first_and_1z_the_second_in_icarus(tmp_path, template, enable_only):
    """The rule the model's comment states, played by Icarus: 0z takes z1's delay and 1z takes z0's."""
    (model,) = write_models(tmp_path / "verilog", template, [THREE_STATE], enable_only, "typ_1p20V_25C", "case")
    (path,) = [p for p in expected(template, written_tables(enable_only), THREE_STATE) if p.source == "TE_B"]
    rise, fall = (round(value * 1e3) for _, value, _ in path.delays)
    assert rise != fall
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    subprocess.run(["iverilog", "-gspecify", "-s", "bench", "-o", str(tmp_path / "bench.vvp"), str(bench),
                    str(model)], check=True)
    printed = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True,
                             check=True).stdout
    changes = [line for line in printed.splitlines() if line[:1] in "01z"]
    assert changes == [f"1 {rise}", f"z {fall}", f"0 {fall}", f"z {rise}"]


def test_six_values_without_disable_arc_fail(tmp_path, template, enable_only):
    (model,) = write_models(tmp_path / "verilog", template, [THREE_STATE], enable_only, "typ_1p20V_25C", "case")
    line = next(line for line in model.read_text().splitlines() if "(TE_B => Z) = (" in line)
    rise, fall = line.split("= (")[1].split(")")[0].split(", ")
    edit(model, f"({rise}, {fall})", f"({rise}, {fall}, {rise}, {rise}, {fall}, {fall})")
    with pytest.raises(VerilogError, match="has 6 delays, not 2"):
        check_model(model, expected(template, written_tables(enable_only), THREE_STATE))


def test_enable_pair_where_the_disable_arc_is_written_fails(tmp_path, template, written, enable_only):
    """A model of the corner without the disable arc, checked against a file that has it."""
    (model,) = write_models(tmp_path / "verilog", template, [THREE_STATE], enable_only, "typ_1p20V_25C", "case")
    with pytest.raises(VerilogError, match="has 2 delays, not 6"):
        check_model(model, expected(template, written, THREE_STATE))


def template_without(template, timing_type):
    cell = copy.deepcopy(template.cell(THREE_STATE))
    pin = cell.pin("Z")
    pin.timing = [t for t in pin.timing if t.timing_type != timing_type]
    return cell


def test_template_without_enable_arc_fails(template, enable_only):
    with pytest.raises(VerilogError, match="needs one enable arc and at most one disable arc"):
        paths(template_without(template, "three_state_enable"), written_tables(enable_only))


@pytest.mark.parametrize("kind", ["three_state_enable", "three_state_disable"])
def test_three_state_arc_with_when_fails(template, enable_only, kind):
    cell = copy.deepcopy(template.cell(THREE_STATE))
    (timing,) = [t for t in cell.pin("Z").timing if t.timing_type == kind]
    timing.when = "A"
    with pytest.raises(VerilogError, match="none with a when"):
        paths(cell, written_tables(enable_only))


def test_written_disable_arc_the_template_lacks_fails(template, written):
    with pytest.raises(VerilogError, match="has a disable arc from TE_B to Z, the template none"):
        paths(template_without(template, "three_state_disable"), written)


def test_written_file_without_enable_arc_fails(template, written):
    arcs = copy.deepcopy(written)
    del arcs[THREE_STATE][ENABLE_KEY]
    with pytest.raises(VerilogError, match="the written file has no three_state_enable arc"):
        paths(template.cell(THREE_STATE), arcs)


# ----------------------------------------------------------------------
# Off the grid
# ----------------------------------------------------------------------

def test_slew_off_the_grid_fails():
    tables = {"cell_rise": ((0.1, 0.2), (0.01, 0.02, 0.039), [[1, 2, 3], [4, 5, 6]])}
    with pytest.raises(VerilogError, match="slew 0.174 ns is not a point"):
        entry(tables, "cell_rise", 0.039, "case")


def test_load_off_the_grid_fails():
    tables = {"cell_rise": ((0.1, 0.174), (0.01, 0.02, 0.04), [[1, 2, 3], [4, 5, 6]])}
    with pytest.raises(VerilogError, match="external load 0.039 pF is not a point"):
        entry(tables, "cell_rise", 0.039, "case")


def test_cell_not_in_the_file_fails(template, written):
    with pytest.raises(VerilogError, match="not in the written Liberty file"):
        paths(template.cell("sg13g2_a221oi_1"), written)


def test_unreadable_liberty_fails(tmp_path):
    bad = Path(tmp_path) / "bad.lib"
    bad.write_text("library (x) { cell (")
    with pytest.raises(VerilogError, match="not a readable Liberty file"):
        written_tables(bad)
