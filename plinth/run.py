# ----------------------------------------------------------------------
# run.py
# Worker pool: one run folder a worker
# ----------------------------------------------------------------------

import json
import os
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .characterise.measure import read_log, simulated_seconds, transient_count

SIMULATOR = "ngspice"
LOG_TAIL  = 30


class JobError(Exception):
    pass


@dataclass
class Job:
    """One deck: its points, the measures each must print, and its checks."""
    name:     str
    render:   object            # render(only=None, fallback=False) -> deck text
    points:   list
    expected: tuple             # or a dict of them by point
    check:    object = None     # check(PointResult) -> PointResult
    scouted:  tuple = None      # a scout's measures, where not the arc deck's

    def file_name(self):
        return self.name.replace("/", "__") + ".sp"


@dataclass
class JobResult:
    name:          str
    values:        dict = field(default_factory=dict)   # point -> quantity -> value
    failures:      list = field(default_factory=list)
    reruns:        list = field(default_factory=list)   # points rerun with the fallback
    signal_losses: list = field(default_factory=list)   # signal number of each lost run
    transients:    int = 0
    simulated:     float = 0.0                          # simulated seconds
    wall:          float = 0.0
    cpu:           float = 0.0
    deck:          str = ""
    log_tail:      str = ""
    worker:        int = 0

    @property
    def ok(self):
        return not self.failures


# ----------------------------------------------------------------------
# One simulation
# ----------------------------------------------------------------------

def _simulate(deck_path, simulator):
    log_path = deck_path.with_suffix(".log")
    start = time.monotonic()
    with log_path.open("w") as log:
        try:
            process = subprocess.Popen([simulator, "-b", deck_path.name], cwd=deck_path.parent,
                                       env=kit.environment(), stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise JobError(f"{simulator}: not found")
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    return log_path.read_text(errors="replace"), process.returncode, wall, usage.ru_utime + usage.ru_stime


def _attempt(job, folder, simulator, only, fallback, result):
    suffix = ".rerun" if fallback else ""
    deck = folder / (job.file_name().removesuffix(".sp") + suffix + ".sp")
    deck.write_text(job.render(only=only, fallback=fallback))
    log, code, wall, cpu = _simulate(deck, simulator)
    result.transients += transient_count(log)
    result.simulated  += simulated_seconds(log)
    result.wall       += wall
    result.cpu        += cpu
    result.deck        = str(deck)
    result.log_tail    = "\n".join(log.splitlines()[-LOG_TAIL:])
    points, errors = read_log(log, only or job.points, job.expected, job.scouted)
    if job.check:
        points = {name: job.check(point) for name, point in points.items()}
    return points, errors, code


def _run(job, folder, simulator, result):
    """The job once from the start; aborted points get one rerun with gear integration."""
    points, errors, code = _attempt(job, folder, simulator, None, False, result)
    aborted = [name for name, point in points.items() if point.aborted]
    if code < 0 or not aborted:
        return points, errors, code, []

    # ngspice exits with 1 after an aborted transient; the rerun's status decides
    again, errors_again, code = _attempt(job, folder, simulator, aborted, True, result)
    points.update(again)
    errors += errors_again
    return points, errors, code, aborted


def signal_name(number):
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


def run_job(job, folder, simulator=SIMULATOR):
    """Run a job, once more where its simulator is ended by a signal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    result = JobResult(name=job.name)

    # A signal comes from outside the deck, as from the kernel's memory
    # killer, so the whole job runs once more. ngspice's own error status
    # belongs to the deck and gets no such rerun.
    points, errors, code, result.reruns = _run(job, folder, simulator, result)
    if code < 0:
        result.signal_losses.append(-code)
        points, errors, code, result.reruns = _run(job, folder, simulator, result)
    if code < 0:
        result.signal_losses.append(-code)
        first, second = (signal_name(number) for number in result.signal_losses)
        again = " again" if first == second else ""
        result.failures.append(f"{simulator} ended by {first}, and by {second}{again} on the rerun")
        return result

    for name, point in points.items():
        if point.ok:
            result.values[name] = point.values
        elif point.aborted and name in result.reruns:
            result.failures.append(f"{name}: aborted again with the fallback (gear integration)")
        else:
            result.failures.extend(point.failures or [f"{name}: aborted"])
    if code != 0:
        result.failures.append(f"{simulator} exited with {code}")
    if errors and not result.failures:
        result.failures.extend(errors[:5])
    return result


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------

def run_jobs(jobs, run_folder, workers=None, simulator=SIMULATOR, progress=None):
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    workers = workers or os.cpu_count() or 1
    local, counter, lock = threading.local(), [0], threading.Lock()
    log_path = run_folder / "run.log"

    def work(job):
        if not hasattr(local, "index"):
            with lock:
                local.index = counter[0]
                counter[0] += 1
        folder = run_folder / f"worker-{local.index}"
        try:
            result = run_job(job, folder, simulator)
        except JobError as error:
            result = JobResult(name=job.name, failures=[str(error)])
        result.worker = local.index
        with lock:
            with log_path.open("a") as log:
                log.write(json.dumps(dict(job=result.name, worker=result.worker, ok=result.ok,
                                          reruns=result.reruns, signal_losses=result.signal_losses,
                                          failures=result.failures[:10],
                                          transients=result.transients,
                                          simulated_ns=round(result.simulated * 1e9, 3),
                                          wall_s=round(result.wall, 3), cpu_s=round(result.cpu, 3),
                                          deck=result.deck)) + "\n")
            if progress:
                progress(result)
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(work, jobs))


# ----------------------------------------------------------------------
# Rates from run logs
# ----------------------------------------------------------------------

def rates(log_paths, corners, cells=None):
    """Transients and CPU seconds per corner, from the run.log lines of finished jobs.

    A job is counted for the corner named by one part of its name, and
    only for the given cells where cells are given.
    """
    found = {}
    for path in log_paths:
        path = Path(path)
        if not path.is_file():
            raise JobError(f"{path}: no run log")
        for number, line in enumerate(path.read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
                parts, transients, cpu = entry["job"].split("/"), entry["transients"], entry["cpu_s"]
            except (json.JSONDecodeError, KeyError, TypeError, AttributeError):
                raise JobError(f"{path}:{number}: not a job line")
            named = [part for part in parts if part in corners]
            if len(named) != 1:
                raise JobError(f"{path}:{number}: job {entry['job']} names no single corner")
            if cells is not None and not any(part in cells for part in parts):
                continue
            total = found.setdefault(named[0], {"transients": 0, "cpu_s": 0.0})
            total["transients"] += transients
            total["cpu_s"] += cpu
    return found
