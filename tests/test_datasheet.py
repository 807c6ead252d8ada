# ----------------------------------------------------------------------
# test_datasheet.py
# Map, SDF and plot stages of the sheet run
# ----------------------------------------------------------------------

import shutil

import pytest

from plinth import config
from plinth.report import corner_report
from plinth.sheet import map_corner, plot_corner_tables, sdf_of_corner

SAMPLE   = config.ROOT / "samples" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CI_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xnor2_1", "sg13g2_ebufn_2", "sg13g2_buf_8"]
ENTRY    = {"written": CI_CELLS, "left_out": {}, "jobs": 1, "failed_jobs": [], "transients": 1,
            "simulated_ns": 1.0, "cpu_s": 1.0, "reruns": {}, "signal_reruns": {}}


@pytest.fixture(scope="module")
def corner_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typ_1p20V_25C")
    library = folder / SAMPLE.name
    shutil.copy(SAMPLE, library)
    return folder, library


@pytest.fixture(scope="module")
def stages(corner_folder):
    folder, library = corner_folder
    mapped = map_corner(library, CI_CELLS, CI_CELLS, folder / "map")
    return mapped, sdf_of_corner(library, mapped, folder / "sdf")


def test_stages_of_the_sample_library_pass(stages):
    mapped, delays = stages
    assert mapped["error"] is None and mapped["three_state"]
    assert set(mapped["cells"]) == set(CI_CELLS)
    assert delays["error"] is None and delays["iopaths"] > 0
    assert delays["rewritten"]["non_unate"] > 0 and delays["rewritten"]["three_state"] == 2
    assert abs(delays["dcalc_to_table"]["ps"]) <= delays["tolerance_ps"]


def test_corner_report_gives_map_and_sdf(stages):
    mapped, delays = stages
    corner = config.load().corner("typ_1p20V_25C")
    text = corner_report(corner, dict(ENTRY, map=mapped, sdf=delays), "case-run")
    assert "## 4. Mapped design" in text and "three-state cells" in text
    assert "## 5. SDF" in text and f"with {delays['iopaths']} IOPATHs" in text


def test_plots_of_the_sample_library(corner_folder):
    folder, library = corner_folder
    entry = plot_corner_tables(library, CI_CELLS, folder / "plots")
    assert entry["error"] is None and entry["count"] == len(list((folder / "plots").rglob("*.png")))


# ----------------------------------------------------------------------
# Failures become entries with their reason
# ----------------------------------------------------------------------

def test_missing_library_fails_every_stage(tmp_path):
    missing = tmp_path / "none.lib"
    mapped = map_corner(missing, CI_CELLS, CI_CELLS, tmp_path / "map")
    assert mapped["netlist"] is None and "No such file" in mapped["error"]
    assert sdf_of_corner(missing, mapped, tmp_path / "sdf")["error"] == "no mapped netlist"
    assert plot_corner_tables(missing, CI_CELLS, tmp_path / "plots")["error"]


def test_nothing_written_is_no_pass(tmp_path):
    assert map_corner(SAMPLE, [], CI_CELLS, tmp_path / "map")["error"] == "no library written"
    assert plot_corner_tables(SAMPLE, [], tmp_path / "plots")["error"] == "no library written"


def test_sdf_of_a_garbled_netlist_fails(corner_folder, tmp_path):
    _, library = corner_folder
    netlist = tmp_path / "sample.v"
    netlist.write_text("module sample (a);\n  input a;\n  sg13g2_inv_1 u1 (.A(a), .Y(\n")
    delays = sdf_of_corner(library, {"netlist": str(netlist)}, tmp_path / "sdf")
    assert delays["sdf"] is None and delays["error"]
