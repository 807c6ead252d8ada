# ----------------------------------------------------------------------
# test_signal_loss.py
# Disable job lost to a signal, planted on a copy
# ----------------------------------------------------------------------

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib

import pytest
from liberty.parser import parse_liberty

from plinth import kit
from plinth.config import ROOT
from plinth.datasheet import readback
from plinth.datasheet.verilog import check_model, parse_specify, paths, written_tables
from plinth.liberty.reader import read_template

PATCHES = ROOT / "tests" / "patches"
ONCE    = PATCHES / "disable-killed-once.patch"
ALWAYS  = PATCHES / "disable-killed-always.patch"

CELL    = "sg13g2_ebufn_2"
CORNER  = "typ_1p20V_25C"
DISABLE = f"{CORNER}/{CELL}/TE_B-Z-disable"
LOST    = "ngspice ended by SIGKILL, and by SIGKILL again on the rerun"

# ABC refused a library of inv_1, nand2_1 and ebufn_2 alone as one of two
# cell classes, and maps the sample design once buf_8 is added, so the set
# of this test holds all four.
SET     = "lost-disable"
CELLS   = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_8", CELL]


# ----------------------------------------------------------------------
# The copy
# ----------------------------------------------------------------------
# The copy is a fixture. Its sheets file drops the committed grids of the
# cells it runs, so that they use the shipped vectors, which hold the
# slew of 0.174 ns and the third shipped load that the models take.

def project_copy(tmp_path, patch, cells):
    for tool in ("rsync", "patch"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the planted case cannot run"
    copy = tmp_path / "copy"
    subprocess.run(["rsync", "-a", "--exclude=.git", "--exclude=build", "--exclude=.venv", f"{ROOT}/", f"{copy}/"],
                   check=True)
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True, text=True)
    assert "deliberate test bug" in (copy / "decks" / "tristate.sp").read_text()
    shipped_grids(copy / "sheets" / "sg13g2.toml", cells)
    return copy


def shipped_grids(path, cells):
    """The sheets file without the committed grids of the cells, and with the set of this test."""
    text = path.read_text()
    head, *grids = re.split(r"(?m)^\[\[grid\]\]\n", text)
    kept = [grid for grid in grids if re.search(r'(?m)^cell\s*=\s*"([^"]+)"', grid).group(1) not in cells]
    listed = ", ".join(f'"{cell}"' for cell in cells)
    edited = head + "".join("[[grid]]\n" + grid for grid in kept) + \
        f'\n[set.{SET}]\ncells   = [{listed}]\ncorners = ["{CORNER}"]\n'
    before, after = tomllib.loads(text), tomllib.loads(edited)
    assert [g for g in before["grid"] if g["cell"] not in cells] == after["grid"]
    assert {key: value for key, value in after.items() if key not in ("grid", "set")} == \
        {key: value for key, value in before.items() if key not in ("grid", "set")}
    path.write_text(edited)


def run_in(copy, *words):
    """A Python command run in the copy, with the copy's plinth."""
    return subprocess.run([sys.executable, *words], cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                          capture_output=True, text=True)


def log_lines(run_folder):
    return [json.loads(line) for line in (run_folder / "run.log").read_text().splitlines()]


def test_patches_say_they_are_deliberate():
    for patch in (ONCE, ALWAYS):
        assert patch.read_text().startswith("Deliberate test bug, applied by tests/test_signal_loss.py to a copy")


# ----------------------------------------------------------------------
# Lost once: the job runs once more
# ----------------------------------------------------------------------

ONE_JOB = """\
import json, sys
from pathlib import Path
from plinth import config, kit
from plinth.characterise.jobs import cell_jobs
from plinth.characterise.plan import DISABLE, plan_cell
from plinth.liberty.reader import read_template
from plinth.report import signal_lines
from plinth.run import run_jobs
from plinth.sheet import progress_line, signal_reruns

library = config.load()
corner = library.corner("{corner}")
template = read_template(kit.shipped_liberty(corner.name))
plan = plan_cell(template.cell("{cell}"), library.grids)
(pin,) = [p for p in plan.pins if p.kind == DISABLE]
jobs = [job for job in cell_jobs(plan, corner, template, "signal-loss", library.capacitance, library.release)
        if job.name == f"{{corner.name}}/{{plan.cell}}/{{pin.key()}}"]
(result,) = run_jobs(jobs, Path(sys.argv[1]), workers=2)
print(json.dumps(dict(root=str(config.ROOT), job=result.name, ok=result.ok, failures=result.failures,
                      measured=sorted(result.values), points=sorted(jobs[0].points),
                      printed=progress_line(result), reported=signal_lines(signal_reruns([result])))))
"""


def test_disable_job_lost_once_runs_again_and_passes(tmp_path):
    copy = project_copy(tmp_path, ONCE, [CELL])
    folder = copy / "build" / "runs" / "signal-loss"
    done = run_in(copy, "-c", ONE_JOB.format(corner=CORNER, cell=CELL), str(folder))
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.splitlines()[-1])
    assert found["root"] == str(copy)
    assert (found["job"], found["ok"], found["failures"]) == (DISABLE, True, [])
    assert found["measured"] == found["points"] and len(found["points"]) > 0
    assert found["printed"].startswith(f"  {DISABLE}") and " ok " in found["printed"]
    assert found["printed"].endswith(", ran once more after SIGKILL")
    assert f"- {DISABLE}: ended by SIGKILL, and the rerun passed" in found["reported"]

    (line,) = log_lines(folder)
    assert (line["job"], line["ok"], line["signal_losses"], line["reruns"]) == \
        (DISABLE, True, [signal.SIGKILL.value], [])
    assert (folder / f"worker-{line['worker']}" / "lost").is_dir()


# ----------------------------------------------------------------------
# Lost on both runs: the corner without the disable arc
# ----------------------------------------------------------------------

PLAYBACK = """\
import json
from plinth import config
from plinth.datasheet.playback import playback
from plinth.folders import RUNS, SHEETS, corner_template, run_name

library = config.load()
corner = library.corner("{corner}")
run = run_name("playback")
found = playback(SHEETS / corner.name, corner, corner_template(library, corner, {{}}), ["{cell}"], run, RUNS / run,
                 library.release, workers=2)
print(json.dumps([dict(path=r.path, transition=r.transition, ok=r.ok, reason=r.reason) for r in found]))
"""


@pytest.fixture(scope="module")
def lost_corner(tmp_path_factory):
    copy = project_copy(tmp_path_factory.mktemp("lost"), ALWAYS, CELLS)
    done = run_in(copy, "-m", "plinth.cli", "sheet", "--set", SET, "--jobs", "2")
    summary = copy / "build" / "sheets" / "run.json"
    assert summary.is_file(), f"the sheet run wrote no run summary: {done.stderr[-2000:]}"
    return copy, done, json.loads(summary.read_text())


def test_sheet_fails_the_lost_job_and_writes_the_cell(lost_corner):
    copy, done, summary = lost_corner
    assert done.returncode == 1, done.stderr
    assert f"left out {CELL} TE_B-Z-disable: {LOST}" in done.stdout
    entry = summary["corners"][CORNER]
    assert entry["failed_jobs"] == [DISABLE]
    assert entry["written"] == CELLS
    assert entry["left_out"] == {f"{CELL} TE_B-Z-disable": LOST}
    assert entry["disable_left_out"] == [{"cell": CELL, "related": "TE_B", "output": "Z", "reason": LOST}]
    (line,) = [line for line in log_lines(copy / "build" / "runs" / summary["run"]) if line["job"] == DISABLE]
    assert (line["ok"], line["signal_losses"]) == (False, [signal.SIGKILL.value] * 2)


def test_printout_and_corner_report_name_the_signal(lost_corner):
    copy, done, summary = lost_corner
    (line,) = [line for line in done.stdout.splitlines() if line.startswith(f"  {DISABLE} ")]
    assert " FAILED " in line
    assert line.endswith(", ran once more after SIGKILL, and the rerun was ended by SIGKILL")
    report = (copy / "build" / "sheets" / CORNER / "report.md").read_text()
    assert f"- {DISABLE}: ended by SIGKILL, and the rerun was ended by SIGKILL" in report
    assert summary["corners"][CORNER]["signal_reruns"] == {DISABLE: {"signals": ["SIGKILL"] * 2, "ok": False}}


def test_liberty_has_the_enable_arc_and_no_disable_arc(lost_corner):
    copy, _, summary = lost_corner
    text = (copy / summary["corners"][CORNER]["liberty"]).read_text()
    assert "three_state_disable" not in text
    pin = parse_liberty(text).get_group("cell", CELL).get_group("pin", "Z")
    kinds = sorted((str(t["related_pin"]).strip('"'), str(t["timing_type"])) for t in pin.get_groups("timing"))
    assert kinds == [("A", "combinational"), ("TE_B", "three_state_enable")]


def test_verilog_model_gives_the_enable_pair(lost_corner):
    copy, _, summary = lost_corner
    entry = summary["corners"][CORNER]
    assert entry["verilog_error"] is None
    liberty = copy / entry["liberty"]
    model = liberty.parent / "verilog" / f"{CELL}.v"
    assert f"build/sheets/{CORNER}/verilog/{CELL}.v" in entry["verilog"]
    template = read_template(kit.shipped_liberty(CORNER))
    assert check_model(model, paths(template.cell(CELL), written_tables(liberty))) == 2
    source = model.read_text()
    assert len(parse_specify(source, model.name)[("TE_B", "Z", "")].delays) == 2
    assert "no disable arc from TE_B to Z" in source


def test_sdf_leaves_0z_and_1z_empty_and_passes_its_checks(lost_corner):
    copy, _, summary = lost_corner
    entry = summary["corners"][CORNER]
    assert entry["map"]["error"] is None and entry["map"]["three_state"]
    assert entry["sdf"]["error"] is None
    instances = entry["map"]["cells"][CELL]
    assert entry["sdf"]["rewritten"]["three_state"] == entry["sdf"]["rewritten"]["no_disable"] == instances
    three_state = [path for path in readback.load_sdf(copy / entry["sdf"]["sdf"]).iopaths.values()
                   if path.source == "TE_B"]
    assert len(three_state) == instances
    for path in three_state:
        assert path.count == 6
        assert [t for t in readback.TRANSITIONS if path.values[t] is None] == ["01", "10", "0z", "1z"]
    assert entry["plots"]["error"] is None


def test_report_says_the_disable_arc_is_left_out(lost_corner):
    copy, _, summary = lost_corner
    instances = summary["corners"][CORNER]["map"]["cells"][CELL]
    report = (copy / "build" / "sheets" / CORNER / "report.md").read_text()
    assert (f"The disable arc of {CELL} from TE_B to Z is left out of the Liberty file, because its job failed "
            f"with \"{LOST}\". The cell is written with its other arcs. Its Verilog model gives TE_B to Z the "
            f"enable delays alone. The SDF gives 0z and 1z no value on {instances} three-state IOPATHs.") in report


def test_playback_plays_all_but_0z_and_1z(lost_corner):
    copy, _, _ = lost_corner
    done = run_in(copy, "-c", PLAYBACK.format(corner=CORNER, cell=CELL))
    assert done.returncode == 0, done.stderr
    found = {(r["path"], r["transition"]): r for r in json.loads(done.stdout.splitlines()[-1])}
    for transition in ("0z", "1z"):
        result = found.pop(("(TE_B => Z)", transition))
        assert result["ok"] is None
        assert result["reason"].startswith("the corner's Liberty file has no disable arc from TE_B to Z")
    for transition in ("01", "10"):
        assert found.pop(("(TE_B => Z)", transition))["ok"] is None
    assert sorted(found) == [("(A => Z)", "01"), ("(A => Z)", "10"), ("(TE_B => Z)", "z0"), ("(TE_B => Z)", "z1")]
    assert all(result["ok"] is True for result in found.values()), found
