# ----------------------------------------------------------------------
# test_runner.py
# Runner with a stub simulator: reruns, signal losses, run log
# ----------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import pytest

from plinth.run import Job, JobError, run_job, run_jobs

POINTS = ["p0_0_0", "p0_0_1", "p0_0_2"]

# Reads the deck named last on its command line. Each '* point NAME' line
# prints one point; '* abort NAME' makes that point give up as ngspice does,
# and the exit status is 1 when the last transient of the deck aborted.
STUB = """\
import sys
lines = open(sys.argv[-1]).read().splitlines()
aborts = {line.split()[2] for line in lines if line.startswith("* abort ")}
status, plot = 0, 0
print("Circuit: * stub")
for line in lines:
    if not line.startswith("* point "):
        continue
    name = line.split()[2]
    plot += 1
    print(f"@point {name}")
    print("@span 4e-10")
    print(f"@plot tran{plot}")
    if name in aborts:
        print("doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-22: trouble with node y")
        print("tran simulation(s) aborted")
        print("@reached -3e-10")
        status = 1
    else:
        print("@reached 1e-15")
        print(f"{name}_cr           =  2.5e-11 targ=  5.0e-11 trig=  2.5e-11")
        print(f"{name}_cf           =  1.5e-11 targ=  4.0e-11 trig=  2.5e-11")
        status = 0
    print(f"@done {name}")
sys.exit(status)
"""


# Put ahead of STUB. Counts its calls in a file beside it. On the calls in
# lost it prints one transient, spends 0.2 s of CPU and ends itself by
# SIGKILL; on the calls in failed it exits with its own error status.
CALLS = """\
import os, signal, sys, time
from pathlib import Path
calls = Path(__file__).with_name("calls")
with calls.open("a") as record:
    record.write("call\\n")
call = len(calls.read_text().splitlines())
if call in {lost}:
    print("@point p0_0_0", "@span 4e-10", sep="\\n", flush=True)
    end = time.process_time() + 0.2
    while time.process_time() < end:
        pass
    os.kill(os.getpid(), signal.SIGKILL)
if call in {failed}:
    print("Error: stub's own error")
    sys.exit(1)
"""


def simulator(folder, prologue=""):
    path = folder / "stub-ngspice"
    path.write_text(f"#!{sys.executable}\n" + prologue + STUB)
    path.chmod(0o755)
    return str(path)


def calls(stub):
    return len((Path(stub).parent / "calls").read_text().splitlines())


@pytest.fixture
def stub(tmp_path):
    return simulator(tmp_path)


@pytest.fixture
def losing(tmp_path):
    """A stub that is killed on the calls in lost or fails on those in failed."""
    return lambda lost=(), failed=(): simulator(tmp_path, CALLS.format(lost=set(lost), failed=set(failed)))


def job(first=(), again=()):
    """Points in first abort in the first run, points in again abort in the rerun too."""
    def render(only=None, fallback=False):
        lines = ["* stub deck", f"* fallback {fallback}"]
        lines += [f"* point {name}" for name in (only or POINTS)]
        lines += [f"* abort {name}" for name in (again if fallback else first)]
        return "\n".join(lines) + "\n"

    return Job(name="typ_1p20V_25C/case_inv/A-Y", render=render, points=list(POINTS), expected=("cr", "cf"))


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def test_all_points_fine(stub, tmp_path):
    result = run_job(job(), tmp_path / "worker-0", stub)
    assert result.ok and result.reruns == [] and result.signal_losses == []
    assert set(result.values) == set(POINTS)
    assert result.values["p0_0_1"] == {"cr": 2.5e-11, "cf": 1.5e-11}
    assert result.transients == 3
    assert not list((tmp_path / "worker-0").glob("*.rerun.sp"))
    assert (tmp_path / "worker-0" / ".spiceinit").is_file()


def test_point_aborting_once_passes_on_the_rerun(stub, tmp_path):
    result = run_job(job(first=["p0_0_1"]), tmp_path / "worker-0", stub)
    assert result.ok, result.failures
    assert result.reruns == ["p0_0_1"]
    assert set(result.values) == set(POINTS)
    rerun = tmp_path / "worker-0" / "typ_1p20V_25C__case_inv__A-Y.rerun.sp"
    assert result.deck == str(rerun)
    assert rerun.read_text().splitlines()[1:3] == ["* fallback True", "* point p0_0_1"]
    assert result.transients == 4


def test_run_log_records_the_rerun(stub, tmp_path):
    (result,) = run_jobs([job(first=["p0_0_1"])], tmp_path / "run", workers=1, simulator=stub)
    assert result.ok
    (line,) = (tmp_path / "run" / "run.log").read_text().splitlines()
    record = json.loads(line)
    assert (record["ok"], record["reruns"], record["transients"]) == (True, ["p0_0_1"], 4)
    assert record["deck"].endswith(".rerun.sp")


def test_last_point_aborting_once_passes_on_the_rerun(stub, tmp_path):
    result = run_job(job(first=["p0_0_2"]), tmp_path / "worker-0", stub)
    assert result.reruns == ["p0_0_2"]
    assert result.ok, result.failures


def test_point_aborting_again_fails_the_job(stub, tmp_path):
    result = run_job(job(first=["p0_0_1"], again=["p0_0_1"]), tmp_path / "worker-0", stub)
    assert not result.ok
    assert result.reruns == ["p0_0_1"]
    assert "p0_0_1: aborted again with the fallback (gear integration)" in result.failures
    assert "p0_0_1" not in result.values


def test_missing_simulator_fails_the_job(tmp_path):
    missing = str(tmp_path / "no-such-simulator")
    with pytest.raises(JobError, match="no-such-simulator: not found"):
        run_job(job(), tmp_path / "worker-0", missing)
    (result,) = run_jobs([job()], tmp_path / "run", workers=1, simulator=missing)
    assert not result.ok
    assert result.failures == [f"{missing}: not found"]
    record = json.loads((tmp_path / "run" / "run.log").read_text())
    assert record["ok"] is False


# ----------------------------------------------------------------------
# Runs ended by a signal
# ----------------------------------------------------------------------

def test_job_lost_to_a_signal_runs_once_more(losing, tmp_path):
    stub = losing(lost={1})
    (result,) = run_jobs([job()], tmp_path / "run", workers=1, simulator=stub)
    assert result.ok, result.failures
    assert (calls(stub), result.signal_losses, result.transients) == (2, [9], 4)
    assert result.cpu >= 0.2 and result.wall >= 0.2
    record = json.loads((tmp_path / "run" / "run.log").read_text())
    assert (record["ok"], record["signal_losses"], record["transients"]) == (True, [9], 4)


def test_job_lost_in_the_fallback_runs_once_more_from_the_start(losing, tmp_path):
    stub = losing(lost={2})
    result = run_job(job(first=["p0_0_1"]), tmp_path / "worker-0", stub)
    assert result.ok, result.failures
    assert (calls(stub), result.signal_losses, result.reruns) == (4, [9], ["p0_0_1"])
    assert result.transients == 3 + 1 + 3 + 1


def test_job_lost_twice_fails_naming_the_signal(losing, tmp_path):
    stub = losing(lost={1, 2})
    (result,) = run_jobs([job()], tmp_path / "run", workers=1, simulator=stub)
    message = f"{stub} ended by SIGKILL, and by SIGKILL again on the rerun"
    assert (calls(stub), result.ok, result.failures, result.values) == (2, False, [message], {})
    record = json.loads((tmp_path / "run" / "run.log").read_text())
    assert (record["ok"], record["signal_losses"], record["failures"]) == (False, [9, 9], [message])


def test_own_error_status_is_not_rerun(losing, tmp_path):
    stub = losing(failed={1})
    result = run_job(job(), tmp_path / "worker-0", stub)
    assert (calls(stub), result.signal_losses) == (1, [])
    assert f"{stub} exited with 1" in result.failures


# A plain RC deck whose ngspice kills itself once, after its transient.
# ngspice reads $PPID in a shell command as a variable of its own and
# fails on it, but puts its own pid for "$$". It also splits the command
# at ';' and mangles '&&', so mkdir's failure on the rerun is the guard.
# ngspice 45 flushes its output before the shell command, so the lost
# run's transient is in its log.
SIGNAL_DECK = """\
* RC delay, ngspice ends itself by SIGKILL on the first run
V1 in  0 pwl(0 0 1n 0 1.1n 1)
R1 in  out 1k
C1 out 0   1p

.control
destroy all
echo "@point p0"
tran 10p 5n
echo "@span 5e-9"
echo "@plot $curplot"
let reached = time[length(time) - 1] - 5e-9 * 0.999999
echo "@reached $&reached"
meas tran p0_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
shell ! mkdir lost || kill -KILL "$$"
echo "@done p0"
.endc
.end
"""


def test_ngspice_ending_itself_by_a_signal_runs_once_more(tmp_path):
    deck = Job(name="typ_1p20V_25C/rc/signal", render=lambda only=None, fallback=False: SIGNAL_DECK,
               points=["p0"], expected=("delay",))
    result = run_job(deck, tmp_path)
    assert result.ok, (result.failures, result.log_tail)
    assert (result.signal_losses, result.transients) == ([9], 2)
    assert (tmp_path / "lost").is_dir()
    assert result.values["p0"]["delay"] == pytest.approx(math.log(2) * 1e3 * 1e-12, rel=0.01)


# ----------------------------------------------------------------------
# Rates from run logs
# ----------------------------------------------------------------------

def log_lines(*entries):
    return "".join(json.dumps(dict(job=job, transients=count, cpu_s=cpu)) + "\n" for job, count, cpu in entries)


def test_rates_sum_jobs_by_corner_and_cell(tmp_path):
    from plinth.run import rates
    log = tmp_path / "run.log"
    log.write_text(log_lines(("inv/Y/lattice-0/fast/inv/A-Y/state-0", 10, 1.0),
                             ("inv/Y/lattice-1/fast/inv/A-Y/state-0", 30, 2.0),
                             ("a221/Y/lattice-0/fast/a221/A1-Y/state-0", 50, 9.0),
                             ("inv/Y/lattice-0/slow/inv/A-Y/state-0", 20, 3.0)))
    assert rates([log], ["fast", "slow"], cells={"inv"}) == {
        "fast": {"transients": 40, "cpu_s": 3.0}, "slow": {"transients": 20, "cpu_s": 3.0}}
    assert rates([log], ["fast", "slow"])["fast"] == {"transients": 90, "cpu_s": 12.0}


@pytest.mark.parametrize("text, message", [
    (None, "no run log"),
    ("not json\n", "not a job line"),
    ('{"job": "inv/fast/A-Y"}\n', "not a job line"),
    (log_lines(("inv/typ/A-Y", 1, 1.0)), "names no single corner"),
    (log_lines(("fast/inv/slow/A-Y", 1, 1.0)), "names no single corner")])
def test_missing_or_garbled_run_log_fails(tmp_path, text, message):
    from plinth.run import rates
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(JobError, match=message):
        rates([log], ["fast", "slow"])


# ----------------------------------------------------------------------
# Run names
# ----------------------------------------------------------------------

def test_runs_started_within_one_second_get_their_own_folders(tmp_path, monkeypatch):
    from datetime import datetime, timezone

    from plinth import folders

    class Frozen(datetime):
        @classmethod
        def now(cls, tz=None):
            return datetime(2026, 1, 2, 3, 4, 5, tzinfo=timezone.utc)

    monkeypatch.setattr(folders, "datetime", Frozen)
    first, second = folders.run_name("case", tmp_path), folders.run_name("case", tmp_path)
    assert (first, second) == ("20260102T030405Z-case", "20260102T030405Z-case-2")
    assert (tmp_path / first).is_dir() and (tmp_path / second).is_dir()


def test_cpu_and_transients_of_a_corner_by_cell():
    from types import SimpleNamespace

    from plinth.sheet import by_cell
    results = [SimpleNamespace(name="typ/sg13g2_inv_1/A-Y/state-0", cpu=1.5, transients=40),
               SimpleNamespace(name="typ/sg13g2_ebufn_2/TE_B-Z-enable/state-1", cpu=4.0, transients=7),
               SimpleNamespace(name="typ/sg13g2_inv_1/capacitance", cpu=0.25, transients=2)]
    assert by_cell(results, "cpu") == {"sg13g2_inv_1": 1.75, "sg13g2_ebufn_2": 4.0}
    assert by_cell(results, "transients") == {"sg13g2_inv_1": 42, "sg13g2_ebufn_2": 7}


# ----------------------------------------------------------------------
# Reruns after a signal, printed and reported
# ----------------------------------------------------------------------

def finished(losses, ok):
    from plinth.run import JobResult
    result = JobResult(name="typ/sg13g2_ebufn_2/TE_B-Z-disable", signal_losses=losses,
                       failures=[] if ok else ["lost"])
    result.worker = 1
    return result


@pytest.mark.parametrize("losses, ok, ending", [
    ([], True, "worker 1"),
    ([9], True, "worker 1, ran once more after SIGKILL"),
    ([9, 15], False, "worker 1, ran once more after SIGKILL, and the rerun was ended by SIGTERM"),
    ([99], True, "worker 1, ran once more after signal 99")])
def test_progress_line_names_each_signal(losses, ok, ending):
    from plinth.sheet import progress_line
    line = progress_line(finished(losses, ok))
    assert line.endswith(ending)
    assert (" ok " in line) == ok and (" FAILED " in line) == (not ok)


def test_corner_report_lists_jobs_run_once_more():
    from plinth.report import signal_lines
    from plinth.sheet import signal_reruns
    results = [finished([9], True), finished([], True), finished([15, 9], False), finished([6], False)]
    results[2].name, results[3].name = "typ/a/B-Y", "typ/a/C-Y"
    reruns = signal_reruns(results)
    assert list(reruns) == ["typ/sg13g2_ebufn_2/TE_B-Z-disable", "typ/a/B-Y", "typ/a/C-Y"]
    assert signal_lines(reruns)[2:] == ["- typ/sg13g2_ebufn_2/TE_B-Z-disable: ended by SIGKILL, and the rerun passed",
                                        "- typ/a/B-Y: ended by SIGTERM, and the rerun was ended by SIGKILL",
                                        "- typ/a/C-Y: ended by SIGABRT, and the rerun failed"]
    assert signal_lines({}) == ["No job was ended by a signal, so no job ran once more."]


def test_corner_report_holds_the_signal_lines():
    from plinth.config import Corner
    from plinth.report import corner_report
    entry = {"shipped": True, "written": [], "left_out": {}, "jobs": 1, "failed_jobs": [], "transients": 4,
             "simulated_ns": 1.0, "cpu_s": 1.0, "reruns": {},
             "signal_reruns": {"typ/a/B-Y": {"signals": ["SIGKILL"], "ok": True}}}
    corner = Corner("typ_1p20V_25C", "mos_tt", 1.2, 25)
    assert "- typ/a/B-Y: ended by SIGKILL, and the rerun passed" in corner_report(corner, entry, "case")
    del entry["signal_reruns"]
    with pytest.raises(KeyError):
        corner_report(corner, entry, "case")
