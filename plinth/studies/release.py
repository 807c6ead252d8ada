# ----------------------------------------------------------------------
# release.py
# Disable delay's current share against the kit's tables
# ----------------------------------------------------------------------

import dataclasses
import math
import statistics
from pathlib import Path

from .. import config, kit
from ..characterise.jobs import cell_points, input_edge, pin_jobs
from ..characterise.plan import DISABLE, plan_cell
from ..liberty.reader import numbers, parse_file, read_template, table_rows, text
from ..run import run_jobs
from .capstudy import percent

CORNER = "typ_1p20V_25C"
SHARES = (0.50, 0.20, 0.10, 0.05)
SPLIT  = 10                 # step division of the step check
EDGES  = (("cell_rise", "0 to Z"), ("cell_fall", "1 to Z"))


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------
# The kit's disable tables, read only to compare
# ----------------------------------------------------------------------

def kit_rows(path, cell):
    """Slews (ns), and each edge's delay (ns) at the first load with the row's spread over loads."""
    library = parse_file(Path(path), StudyError)
    groups = [group for found in library.get_groups("cell") if text(found.args[0]) == cell
              for pin in found.get_groups("pin") for group in pin.get_groups("timing")
              if text(group.get("timing_type") or "") == DISABLE]
    if len(groups) != 1:
        raise StudyError(f"{cell}: {len(groups)} disable arcs in the kit's file, not one")
    slews, found = None, {}
    for name, _ in EDGES:
        table = next((t for t in groups[0].groups if t.group_name == name), None)
        if table is None or table.get("index_1") is None:
            raise StudyError(f"{cell}: the kit's disable arc has no {name} table with its own index_1")
        index = tuple(numbers(table.get("index_1")))
        if slews is not None and index != slews:
            raise StudyError(f"{cell}: the kit's disable tables have different slews")
        slews = index
        rows = table_rows(table)
        if len(rows) != len(slews) or not all(rows):
            raise StudyError(f"{cell}: the kit's {name} has {len(rows)} rows for {len(slews)} slews")
        found[name] = [(row[0], max(row) - min(row)) for row in rows]
    return slews, found


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def errors(measured, kit_values):
    """Relative error of each measured delay against the kit's, by edge."""
    found = {}
    for name, _ in EDGES:
        mine, theirs = measured[name], [value for value, _ in kit_values[name]]
        if len(mine) != len(theirs):
            raise StudyError(f"{name}: {len(mine)} measured delays against {len(theirs)} of the kit")
        if any(value <= 0 for value in theirs):
            raise StudyError(f"{name}: a kit delay that is not positive")
        found[name] = [m / k - 1 for m, k in zip(mine, theirs)]
    return found


def score(found):
    """RMS, median of absolute and worst relative error over both edges, and each edge's range."""
    every = [e for name, _ in EDGES for e in found[name]]
    if not every:
        raise StudyError("no errors to score")
    return dict(rms=math.sqrt(sum(e * e for e in every) / len(every)),
                median=statistics.median(abs(e) for e in every), worst=max(every, key=abs),
                ranges={name: (min(found[name]), max(found[name])) for name, _ in EDGES})


def choose(scores):
    """The share of least RMS error."""
    if not scores:
        raise StudyError("no share was scored")
    return min(scores, key=lambda share: scores[share]["rms"])


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def measured_rows(results, plan, pin_plan, corner, run):
    small = dataclasses.replace(plan, pins=[pin_plan])
    points = cell_points(small, corner, results, run)
    if points["failed"]:
        raise StudyError(f"failed: {points['failed']}")
    rows = {}
    for state in points["pins"][0]["states"]:
        for name, _ in EDGES:
            if name in state["tables"]:
                rows[name] = [row[0] for row in state["tables"][name]]
    missing = [name for name, _ in EDGES if name not in rows]
    if missing:
        raise StudyError(f"no {', '.join(missing)} measured")
    return rows


def study(cell, workers, run, runs):
    library = config.load()
    corner = library.corner(CORNER)
    template = read_template(kit.shipped_liberty(CORNER))
    slews, kit_values = kit_rows(kit.shipped_liberty(CORNER), cell)
    plan = plan_cell(template.cell(cell))
    pin_plan = next((p for p in plan.pins if p.kind == DISABLE), None)
    if pin_plan is None:
        raise StudyError(f"{cell}: no disable arc in the plan")
    # the held output takes no load, so one load stands for the row
    pin_plan = dataclasses.replace(pin_plan, slews=slews, loads=(pin_plan.loads[0],))
    ports, _ = kit.subckt(cell)
    shares = input_edge(template)

    runs_of = {share: (share, 1) for share in SHARES}
    runs_of["step"] = (library.release, SPLIT)
    jobs, owners = [], {}
    for key, (share, split) in runs_of.items():
        for job in pin_jobs(cell, ports, pin_plan, corner, shares, run, split=split, release=share):
            job.name = f"{key}/{job.name}"
            owners[job.name] = key
            jobs.append(job)
    results = run_jobs(jobs, runs, workers=workers)
    failed = {r.name: r.failures[:3] for r in results if not r.ok}
    if failed:
        raise StudyError(f"failed jobs: {failed}")

    measured = {}
    for key in runs_of:
        mine = [dataclasses.replace(r, name=r.name.split("/", 1)[1]) for r in results if owners[r.name] == key]
        measured[key] = measured_rows(mine, plan, pin_plan, corner, run)
    found = {share: errors(measured[share], kit_values) for share in SHARES}
    scores = {share: score(found[share]) for share in SHARES}
    if library.release not in measured:
        raise StudyError(f"the library's release share {library.release} is not one of the study's")
    step = max(abs(finer / coarse - 1) for name, _ in EDGES
               for coarse, finer in zip(measured[library.release][name], measured["step"][name]))
    return dict(run=run, cell=cell, corner=corner, slews=slews, kit=kit_values, measured=measured,
                errors=found, scores=scores, chosen=choose(scores), release=library.release, step=step,
                transients=sum(r.transients for r in results), cpu=sum(r.cpu for r in results))


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def ps(value):
    return f"{value * 1e3:.2f}"


def share_text(share):
    return f"{share * 100:g} %"


def report(found, path):
    cell, slews = found["cell"], found["slews"]
    release, chosen = found["release"], found["chosen"]
    lines = [
        "# Disable release study",
        "",
        f"Generated by `plinth release` in run {found['run']}. The figures below are that run's and no other's.",
        "",
        "## 1. Method",
        "",
        f"A disabled output floats, so the disable delay of {cell} is taken as the driver's release in the "
        f"contention case. The output is held by an ideal source at the rail opposite to the level the cell "
        f"drives, and the delay runs from the 50 % crossing of the related pin to the time the cell's current "
        f"into the output falls to a share of its value before the edge. The study ran at {found['corner'].name} "
        f"at every slew of the kit's disable tables and compared the delay at each share with the kit's "
        f"tables of the same corner. The kit's rows are flat in load, with a spread of at most "
        f"{max(spread for name, _ in EDGES for _, spread in found['kit'][name]) * 1e3:.4f} ps, so each is "
        f"compared at its first load. The measure takes no load, because the source takes the cell's whole "
        f"current.",
        "",
        "## 2. Choice",
        "",
        "The table below gives each share's error against the kit over both edges and every slew, and the "
        "range of the error on each edge.",
        "",
        "| Share | RMS error (%) | Median of absolute error (%) | Worst error (%) | 0 to Z (%) | 1 to Z (%) |",
        "|-------|---------------|------------------------------|-----------------|------------|------------|",
    ]
    for share in SHARES:
        entry = found["scores"][share]
        ranges = [f"{percent(low)} to {percent(high)}" for low, high in
                  (entry["ranges"][name] for name, _ in EDGES)]
        lines.append(f"| {share_text(share)} | {entry['rms'] * 100:.1f} | {entry['median'] * 100:.1f} | "
                     f"{percent(entry['worst'])} | {ranges[0]} | {ranges[1]} |")
    lines += ["", f"The share of least RMS error is {share_text(chosen)}."]
    if release == chosen:
        lines.append(f"The library description sets the release share to {share_text(release)}, the share "
                     f"that this study chose.")
    else:
        lines.append(f"The library description sets the release share to {share_text(release)}, not the "
                     f"{share_text(chosen)} that this study would choose.")
    lines += [
        "",
        "The share was chosen by its agreement with the kit, so the disable class's error against the kit "
        "is no independent check of it. The independent check is a plain second deck, written apart from "
        "the template, whose delays the written tables must meet within 2 % on both edges.",
        "",
        "## 3. Cases",
        "",
        "The table below gives the kit's delay and the measured delay at each share in ps, by slew and edge.",
        "",
        "| Slew (ns) | Edge | Kit | " + " | ".join(share_text(s) for s in SHARES) + " |",
        "|-----------|------|-----|" + "------|" * len(SHARES),
    ]
    for name, edge in EDGES:
        for index, slew in enumerate(slews):
            values = " | ".join(ps(found["measured"][s][name][index]) for s in SHARES)
            lines.append(f"| {slew} | {edge} | {ps(found['kit'][name][index][0])} | {values} |")
    lines += [
        "",
        "## 4. Step",
        "",
        f"The deck at the library's share was run again with every largest step divided by {SPLIT}. The "
        f"largest change of a delay was {found['step'] * 100:.2f} %.",
        "",
        "## 5. Simulation",
        "",
        f"The run made {found['transients']} transients in {found['cpu']:.0f} s of CPU time.",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
