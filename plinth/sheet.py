# ----------------------------------------------------------------------
# sheet.py
# Datasheet run: plan, characterise, write per corner
# ----------------------------------------------------------------------

import json
import os
import time
from pathlib import Path

from . import config, kit
from .characterise.jobs import cell_jobs, cell_points
from .characterise.plan import DISABLE, NotBuilt, PlanError, plan_cell
from .characterise.tables import assemble, screen
from .datasheet.map import MapError, map_design
from .datasheet.plots import PlotError, plot_corner
from .datasheet.sdf import SdfError, SdfMismatch, sdf_corner
from .datasheet.verilog import VerilogError, write_models
from .folders import RUNS, SHEETS, corner_template, liberty_path, run_name, shown
from .liberty.reader import read_template
from .liberty.writer import write
from .report import corner_report
from .run import run_jobs, signal_name


def signal_reruns(results):
    """Jobs that ran once more because a signal ended ngspice, with the signals and the rerun's outcome."""
    return {result.name: {"signals": [signal_name(number) for number in result.signal_losses], "ok": result.ok}
            for result in results if result.signal_losses}


def progress_line(result):
    state = "ok" if result.ok else "FAILED"
    line = (f"  {result.name:44s} {state:6s} {result.transients:4d} transients "
            f"{result.wall:7.1f} s  worker {result.worker}")
    signals = [signal_name(number) for number in result.signal_losses]
    if signals:
        line += f", ran once more after {signals[0]}"
    if len(signals) > 1:
        line += f", and the rerun was ended by {signals[1]}"
    return line


def by_cell(results, figure):
    """A figure of a corner's jobs summed by cell; a job is named CORNER/CELL/..."""
    found = {}
    for result in results:
        cell = result.name.split("/")[1]
        found[cell] = found.get(cell, 0) + getattr(result, figure)
    return found


# ----------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------

def plan(library, cells, template, grids=None):
    plans, left_out = {}, {}
    for name in cells:
        try:
            plans[name] = plan_cell(template.cell(name), library.grids if grids is None else grids)
        except NotBuilt as reason:
            left_out[name] = f"not built: {reason}"
        except PlanError as reason:
            raise SystemExit(f"plan: {reason}")
    return plans, left_out


def characterise(plans, corners, templates, conditions, run, workers, out, release, shape=None):
    jobs, owners = [], {}
    for corner in corners:
        for name, cell_plan in plans.items():
            for job in cell_jobs(cell_plan, corner, templates[corner.name], run, conditions, release, shape):
                jobs.append(job)
                owners[job.name] = (corner.name, name)

    def progress(result):
        print(progress_line(result), flush=True)

    # long decks first, so the pool ends together
    jobs.sort(key=lambda j: -len(j.points))
    results = run_jobs(jobs, RUNS / run, workers=workers, progress=progress)

    points = {}
    for corner in corners:
        for name, cell_plan in plans.items():
            mine = [r for r in results if owners[r.name] == (corner.name, name)]
            record = cell_points(cell_plan, corner, mine, run)
            path = Path(out) / corner.name / "points" / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record) + "\n")
            points[(corner.name, name)] = record
    return results, points


def write_corner(corner, template, plans, points, run, out, grid_misses=None):
    written, left_out = [], {}
    for name, cell_plan in plans.items():
        record = points[(corner.name, name)]
        tables = assemble(cell_plan, record)
        for arc, reason in (grid_misses or {}).get((name, corner.name), {}).items():
            tables.left_out.setdefault(arc, []).append(reason)
        if screen(tables, left_out):
            written.append(tables)
    path = liberty_path(corner, out)
    if written:
        write(path, template, corner, written, run)
    return path, [t.cell for t in written], left_out


def disable_left_out(plans, written, left_out):
    """Disable arcs of written cells that write_corner left out, each with its reason."""
    found = []
    for name in written:
        for pin_plan in plans[name].pins:
            part = f"{name} {pin_plan.key()}"
            if pin_plan.kind == DISABLE and part in left_out:
                found.append({"cell": name, "related": pin_plan.related, "output": pin_plan.output,
                              "reason": left_out[part]})
    return found


def write_corner_models(corner, template, path, written, run):
    """Verilog models of a written Liberty file, read from it; returns paths and an error."""
    if not written:
        return [], None
    try:
        return write_models(path.parent / "verilog", template, written, path, corner.name, run), None
    except VerilogError as error:
        return [], str(error)


def map_corner(path, written, required, folder):
    """The sample design mapped to a written Liberty file; returns its entry."""
    if not written:
        return {"netlist": None, "error": "no library written"}
    try:
        mapped = map_design(path, folder, required=required)
    except MapError as error:
        return {"netlist": None, "error": str(error)}
    return {"netlist": shown(mapped.netlist), "cells": dict(sorted(mapped.cells.items())),
            "three_state": mapped.three_state, "area": mapped.area, "error": None}


def sdf_of_corner(path, mapped, folder):
    """SDF of the mapped design, read back and matched; returns its entry."""
    if mapped["netlist"] is None:
        return {"sdf": None, "error": "no mapped netlist"}
    try:
        result = sdf_corner(path, config.ROOT / mapped["netlist"], folder)
    except SdfMismatch as error:
        return {"sdf": None, "error": str(error), "lines": error.result.lines()}
    except SdfError as error:
        return {"sdf": None, "error": str(error)}

    def worst(figure):
        return {"ps": figure.ps(), "where": figure.where}

    return {"sdf": shown(result.sdf), "iopaths": result.iopaths, "conditional": result.conditional,
            "arcs": result.arcs, "tolerance_ps": result.tolerance_ps,
            "sdf_to_dcalc": worst(result.sdf_to_dcalc), "dcalc_to_table": worst(result.dcalc_to_table),
            "annotated": worst(result.annotated), "rewritten": result.rewrite.counts(), "error": None}


def plot_corner_tables(path, written, folder):
    """Delay and transition plots of a written Liberty file; returns its entry."""
    if not written:
        return {"count": 0, "folder": None, "error": "no library written"}
    try:
        plots = plot_corner(path, folder)
    except PlotError as error:
        return {"count": 0, "folder": None, "error": str(error)}
    return {"count": len(plots), "folder": shown(folder), "error": None}


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def sheet(set_name="ci", corner_names=None, workers=None, out=SHEETS, shape=None):
    library = config.load()
    chosen = library.set(set_name)
    corners = [library.corner(c) for c in (corner_names or chosen["corners"])]
    run = run_name(set_name)
    started = time.monotonic()
    print(f"plinth sheet: run {run}, set {set_name}, {len(chosen['cells'])} cells, "
          f"{len(corners)} corners, {workers or os.cpu_count()} workers", flush=True)

    cache = {}
    base = read_template(kit.shipped_liberty(library.template))
    cache[library.template] = base
    templates = {c.name: corner_template(library, c, cache) for c in corners}
    plans, not_built = plan(library, chosen["cells"], base)

    results, points = characterise(plans, corners, templates, library.capacitance, run, workers, out,
                                    library.release, shape)

    summary = {"run": run, "set": set_name, "workers": workers or os.cpu_count(),
               "cells": chosen["cells"], "corners": {}, "not_built": not_built}
    for corner in corners:
        path, written, left_out = write_corner(corner, templates[corner.name], plans, points, run, out,
                                               library.left_out)
        models, model_error = write_corner_models(corner, templates[corner.name], path, written, run)
        mapped = map_corner(path, written, library.set("ci")["cells"], Path(out) / corner.name / "map")
        plots = plot_corner_tables(path, written, Path(out) / corner.name / "plots")
        delays = sdf_of_corner(path, mapped, Path(out) / corner.name / "sdf")
        mine = [r for r in results if r.name.startswith(corner.name + "/")]
        summary["corners"][corner.name] = {
            "shipped": corner.shipped,
            "liberty": str(path.relative_to(config.ROOT)) if written else None,
            "written": written, "left_out": left_out,
            "disable_left_out": disable_left_out(plans, written, left_out),
            "verilog": [str(m.relative_to(config.ROOT)) for m in models], "verilog_error": model_error,
            "map": mapped, "plots": plots, "sdf": delays,
            "jobs": len(mine), "failed_jobs": [r.name for r in mine if not r.ok],
            "reruns": {r.name: r.reruns for r in mine if r.reruns},
            "signal_reruns": signal_reruns(mine),
            "transients": sum(r.transients for r in mine),
            "simulated_ns": sum(r.simulated for r in mine) * 1e9,
            "cpu_s": sum(r.cpu for r in mine),
            "cpu_by_cell": by_cell(mine, "cpu"),
            "transients_by_cell": by_cell(mine, "transients"),
            "wall_s": sum(r.wall for r in mine),
        }
    for corner in corners:
        folder = Path(out) / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.md").write_text(corner_report(corner, summary["corners"][corner.name], run))
    summary["wall_s"] = time.monotonic() - started
    total_cpu = sum(c["cpu_s"] for c in summary["corners"].values())
    total_transients = sum(c["transients"] for c in summary["corners"].values())
    summary["seconds_per_transient"] = total_cpu / total_transients if total_transients else None

    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "run.json").write_text(json.dumps(summary, indent=1) + "\n")
    for corner, entry in summary["corners"].items():
        print(f"{corner}: wrote {', '.join(entry['written']) or 'nothing'}")
        for item, reason in entry["left_out"].items():
            print(f"  left out {item}: {reason}")
        if entry["verilog"]:
            print(f"  wrote {len(entry['verilog'])} Verilog models, each specify delay read back and matched")
        if entry["verilog_error"]:
            print(f"  Verilog models FAILED: {entry['verilog_error']}")
        if entry["plots"]["error"]:
            print(f"  plots FAILED: {entry['plots']['error']}")
        else:
            print(f"  {entry['plots']['count']} plots in {entry['plots']['folder']}")
        if entry["map"]["error"]:
            print(f"  mapping FAILED: {entry['map']['error']}")
        else:
            bus = "three-state bus" if entry["map"]["three_state"] else "bus as logic, no three-state cell"
            print(f"  mapped {entry['map']['netlist']}: {sum(entry['map']['cells'].values())} cells, {bus}")
        if entry["sdf"]["error"]:
            print(f"  SDF FAILED: {entry['sdf']['error']}")
        else:
            lookup = entry["sdf"]["dcalc_to_table"]["ps"]
            print(f"  SDF {entry['sdf']['sdf']}: {entry['sdf']['iopaths']} IOPATHs read back and matched, "
                  f"worst table lookup " + ("none" if lookup is None else f"{lookup:+.4f} ps"))
    for cell, reason in not_built.items():
        print(f"  left out {cell}: {reason}")
    failed = any(c["failed_jobs"] or c["verilog_error"] or c["map"]["error"] or c["plots"]["error"]
                 or c["sdf"]["error"] for c in summary["corners"].values())
    print(f"plinth sheet: {total_transients} transients, {summary['wall_s']:.0f} s wall, "
          f"{summary['seconds_per_transient'] or 0:.3f} s per transient", flush=True)
    return summary, failed
