# ----------------------------------------------------------------------
# inversion.py
# Temperature inversion voltage from a supply sweep
# ----------------------------------------------------------------------

import json
import math
import os
import re
import time
from pathlib import Path

from .. import config, kit
from ..characterise.decks import (FLOOR, MARGIN, NETLIST, SETTLED, START, STEPS, alone_window, edges,
                                  environment, number, shape, span, tristate_state)
from ..characterise.jobs import input_edge
from ..characterise.measure import (ARC_QUANTITIES, ENABLE_QUANTITIES, ENABLE_SCOUT, SCOUT_QUANTITIES,
                                    check_settled)
from ..characterise.plan import COMBINATIONAL, DISABLE, ENABLE, NotBuilt, PlanError, plan_cell
from ..characterise.tables import AssemblyError, pointwise_maximum, state_label
from ..folders import BUILD, RUNS, SHEETS, liberty_path, run_name, shown
from ..liberty.reader import read_template
from ..run import Job, run_jobs
from .compare import CompareError, read_library, same_axis, write_csv
from .corner_check import BOUND_PCT, BOUND_PS, allowance_ps

VOLTAGES     = tuple(step / 100 for step in range(80, 166, 5))     # V, 0.80 to 1.65
TEMPERATURES = (-40, 25, 125)                                      # C
PAIRS        = ((-40, 25), (25, 125), (-40, 125))
INVERSION    = BUILD / "inversion"

SAME_VDD  = 1e-9           # V

# The disable delay is no crossing of the output, so the sweep leaves it out.
DISABLE_REASON = ("the three-state disable delay is the driver's release, the time its current into the held "
                  "output falls to a share of its value, not a 50 % crossing of the output, so the sweep of "
                  "delay across the supply does not cover it")

SIGN_WORDS = {1: "slower when hot", -1: "faster when hot", 0: "equal"}
POINT      = re.compile(r"^v(\d+)_s(\d+)$")


class InversionError(Exception):
    pass


def pair_name(pair):
    return f"{pair[0]}/{pair[1]}"


def temperature_name(temp):
    return f"m{-temp}C" if temp < 0 else f"{temp}C"


# ----------------------------------------------------------------------
# Flip voltages
# ----------------------------------------------------------------------

def _curve(name, values, count):
    values = list(values)
    if len(values) != count:
        raise InversionError(f"{name} holds {len(values)} values for {count} voltages")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise InversionError(f"{name} holds a value that is not a finite number")
    return values


def flips(voltages, first, second):
    """Voltages where second - first changes sign, each by linear interpolation between the sweep points."""
    voltages = _curve("the voltages", voltages, len(voltages))
    if len(voltages) < 2:
        raise InversionError(f"a sweep of {len(voltages)} voltages has no interval")
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise InversionError("the voltages do not increase")
    difference = [b - a for a, b in zip(_curve("the first curve", first, len(voltages)),
                                        _curve("the second curve", second, len(voltages)))]
    found, last = [], None
    for index, value in enumerate(difference):
        if value == 0:
            continue
        if last is not None and (value > 0) != (difference[last] > 0):
            if index == last + 1:
                low, high = voltages[last], voltages[index]
                found.append(low + (high - low) * difference[last] / (difference[last] - value))
            else:
                # the difference is zero at the sweep points between
                found.append(voltages[last + 1])
        last = index
    return found


def sign(value):
    return (value > 0) - (value < 0)


def pair_flips(voltages, delays):
    """Flip voltages and the sign at both ends of the sweep for each pair of temperatures.

    delays maps each temperature to its delays over the voltages.
    """
    found = {}
    for pair in PAIRS:
        missing = [temp for temp in pair if temp not in delays]
        if missing:
            raise InversionError(f"no delays at {', '.join(f'{t} C' for t in missing)} for the pair "
                                 f"{pair[0]} and {pair[1]} C")
        first, second = delays[pair[0]], delays[pair[1]]
        crossings = flips(voltages, first, second)
        found[pair_name(pair)] = {"voltages": crossings, "low": sign(second[0] - first[0]),
                                  "high": sign(second[-1] - first[-1])}
    return found


def flip_text(entry, voltages):
    """A pair's flips in words."""
    if entry["voltages"]:
        return " and ".join(f"{v:.3f} V" for v in entry["voltages"])
    return (f"no flip between {voltages[0]:.2f} and {voltages[-1]:.2f} V, "
            f"{SIGN_WORDS[entry['high']]} throughout")


# ----------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------

def slowest(candidates):
    """The greatest delay of (label, delay) candidates and its label; ties go to the first."""
    if not candidates:
        raise InversionError("no side state to take the slowest of")
    try:
        values, winners = pointwise_maximum([(label, [[value]]) for label, value in candidates])
    except AssemblyError as error:
        raise InversionError(str(error))
    return values[0][0], winners[0][0]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
# Each state is swept from the highest voltage down. The first point is
# scouted, and each later one takes its window from the two points above
# it, grown by their ratio, since delay rises faster the lower the supply.
# Its largest step follows the point above it, whose output is faster, so
# the step is if anything finer than the step rule asks.


def point_name(voltage, state):
    return f"v{voltage:02d}_s{state}"


def centre(pin_plan):
    """Middle slew and middle external load of an arc's grid, by position."""
    return pin_plan.slews[len(pin_plan.slews) // 2], pin_plan.loads[len(pin_plan.loads) // 2]


def scout_window(slew, load, shares, vdd):
    # The alone window was set for the kit's corners, 1.08 V and up, so it
    # is widened below that by the square of the voltage ratio. Every CI
    # arc's points at 0.80 V passed with it alone, at -40 and 125 C.
    return alone_window(slew * 1e-9, load, shares) * max(1.0, (1.08 / vdd) ** 2)


def sweep_points(pin_plan, shares, only=None, voltages=VOLTAGES):
    """Each state's points from the highest voltage down, with their windows."""
    slew, load = centre(pin_plan)
    points = {}
    for index in range(len(pin_plan.states)):
        above = []
        for k in reversed(range(len(voltages))):
            name = point_name(k, index)
            point = dict(name=name, state=index, voltage=k, lower=None, scout=None, guide=None, needs=[])
            if not above:
                point.update(scout=number(scout_window(slew, load, shares, voltages[k])),
                             window=f"{number(MARGIN)} * $size_scout_{name} + {number(FLOOR)}",
                             guide="scout_" + name)
            elif len(above) == 1:
                point.update(window=f"{number(MARGIN)} * $size_{above[-1]} + {number(FLOOR)}",
                             guide=above[-1], needs=[above[-1]])
            else:
                last, before = above[-1], above[-2]
                point.update(window=f"{number(MARGIN)} * $size_{last} * $size_{last} / $size_{before} "
                                    f"+ {number(FLOOR)}",
                             lower=f"{number(MARGIN)} * $size_{last} + {number(FLOOR)}",
                             guide=last, needs=[last, before])
            above.append(name)
            points[name] = point
    if only is not None:
        chosen = {name.lower() for name in only}
        points = {name: point for name, point in points.items() if name in chosen}
        for name, point in points.items():
            if any(need not in points for need in point["needs"]):
                # a point rerun alone is scouted
                point.update(scout=number(scout_window(slew, load, shares, voltages[point["voltage"]])),
                             window=f"{number(MARGIN)} * $size_scout_{name} + {number(FLOOR)}",
                             lower=None, guide="scout_" + name, needs=[])
    return points


def render_sweep(cell, ports, pin_plan, models, temp, shares, run, only=None, fallback=False, netlist=NETLIST,
                 voltages=VOLTAGES):
    """Sweep deck of one related pin at one temperature, every voltage in one ngspice run."""
    if pin_plan.kind not in (COMBINATIONAL, ENABLE):
        raise InversionError(f"{cell}: a {pin_plan.kind} arc has no sweep deck; {DISABLE_REASON}")
    slew, load = centre(pin_plan)
    points = sweep_points(pin_plan, shares, only, voltages)
    for point in points.values():
        point.update(span=span(slew * 1e-9, shares), shape=shape(slew, shares), load=load)
    supplies = []
    for k in reversed(range(len(voltages))):
        vdd = voltages[k]
        states = []
        for index, state in enumerate(pin_plan.states):
            point = points.get(point_name(k, index))
            if point is None:
                continue
            entry = dict(index=index, label=state.label(), side=state.side, point=point, vdd=vdd, mid=0.5 * vdd)
            if pin_plan.kind == ENABLE:
                entry.update(tristate_state(state, ENABLE, vdd, shares))
            else:
                entry["edges"] = edges(state.sense, vdd, shares)
            states.append(entry)
        if states:
            supplies.append(dict(vdd=vdd, mid=0.5 * vdd, states=states))
    side_pins = [p for p in ports if p not in (pin_plan.related, pin_plan.output, "VDD", "VSS")]
    return environment().get_template("sweep.sp").render(
        cell=cell, ports=ports, netlist=netlist, kind=pin_plan.kind, related=pin_plan.related,
        output=pin_plan.output, side_pins=side_pins, models=models, temp=temp, run=run, slew=slew, load=load,
        voltages=supplies, start=START, steps=STEPS, split=1, fallback=fallback)


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

def job_name(models, temp, cell, pin_plan):
    return f"{models}/{temperature_name(temp)}/{cell}/{pin_plan.key()}"


def sweep_job(cell, ports, pin_plan, models, temp, shares, run, netlist=NETLIST, voltages=VOLTAGES):
    names = [point_name(k, s) for s in range(len(pin_plan.states)) for k in range(len(voltages))]

    def render(only=None, fallback=False):
        return render_sweep(cell, ports, pin_plan, models, temp, shares, run, only=only, fallback=fallback,
                            netlist=netlist, voltages=voltages)

    def check(result):
        match = POINT.match(result.name)
        vdd, state = voltages[int(match.group(1))], pin_plan.states[int(match.group(2))]
        if pin_plan.kind == ENABLE:
            level = state.level * vdd
            return check_settled(result, vdd - level, level, vdd, SETTLED)
        first, last = (level * vdd for level in state.levels())
        return check_settled(result, first, last, vdd, SETTLED)

    enable = pin_plan.kind == ENABLE
    return Job(name=job_name(models, temp, cell, pin_plan), render=render, points=names,
               expected=ENABLE_QUANTITIES if enable else ARC_QUANTITIES, check=check,
               scouted=ENABLE_SCOUT if enable else SCOUT_QUANTITIES)


def cell_plans(cells, template, grids):
    """Pin plans to sweep, and the arcs and cells left out with their reasons."""
    plans, left_out = {}, []
    for cell in cells:
        try:
            plan = plan_cell(template.cell(cell), grids)
        except NotBuilt as reason:
            left_out.append({"cell": cell, "arc": None, "reason": f"not built: {reason}"})
            continue
        except PlanError as reason:
            raise InversionError(f"plan: {reason}")
        for pin_plan in plan.pins:
            if pin_plan.kind == DISABLE:
                left_out.append({"cell": cell, "arc": pin_plan.key(), "reason": DISABLE_REASON})
        plans[cell] = plan
    return plans, left_out


# ----------------------------------------------------------------------
# Curves from the measured points
# ----------------------------------------------------------------------

def state_delays(pin_plan, state, values):
    """Delay table names and measures (ns) of one state at one voltage."""
    if pin_plan.kind == ENABLE:
        return {f"cell_{state.edge(ENABLE)}": values["delay"] * 1e9}
    return {"cell_rise": values["cr"] * 1e9, "cell_fall": values["cf"] * 1e9}


def pin_curves(cell, pin_plan, results, voltages=VOLTAGES, temperatures=TEMPERATURES):
    """Measured states and the curve of every timing group and edge of one related pin."""
    slew, load = centre(pin_plan)
    measured = [{"label": s.label(), "side": s.side, "sense": s.sense, "level": s.level, "delays": {}}
                for s in pin_plan.states]
    for temp in temperatures:
        result = results[temp]
        for index, state in enumerate(pin_plan.states):
            tables = {}
            for k in range(len(voltages)):
                values = result.values.get(point_name(k, index))
                if values is None:
                    raise InversionError(f"{result.name}: {point_name(k, index)} was not measured")
                for table, delay in state_delays(pin_plan, state, values).items():
                    tables.setdefault(table, []).append(delay)
            measured[index]["delays"][str(temp)] = tables

    curves = []
    for group in pin_plan.groups:
        for table in ("cell_rise", "cell_fall"):
            chosen = [i for i in group.states if table in measured[i]["delays"][str(temperatures[0])]]
            if not chosen:
                raise InversionError(f"{cell}: no state of {pin_plan.key()} gives {table}")
            delays, winners = {}, {}
            for temp in temperatures:
                found = [slowest([(state_label(pin_plan, pin_plan.states[i], table),
                                   measured[i]["delays"][str(temp)][table][k]) for i in chosen])
                         for k in range(len(voltages))]
                delays[temp] = [value for value, _ in found]
                winners[str(temp)] = [label for _, label in found]
            curves.append({"cell": cell, "related": pin_plan.related, "output": pin_plan.output,
                           "kind": pin_plan.kind, "arc": pin_plan.key(), "when": group.timing.when or None,
                           "table": table, "edge": table.removeprefix("cell_"), "slew": slew, "load": load,
                           "delays": {str(t): v for t, v in delays.items()}, "states": winners,
                           "flips": pair_flips(voltages, delays)})
    return {"cell": cell, "arc": pin_plan.key(), "kind": pin_plan.kind, "slew": slew, "load": load,
            "states": measured}, curves


# ----------------------------------------------------------------------
# Second simulation: the written tables at coinciding corners
# ----------------------------------------------------------------------

def coinciding(library, corner_names, models, voltages=VOLTAGES, temperatures=TEMPERATURES):
    """Corners of the list on these models whose voltage and temperature are a sweep point."""
    found = []
    for name in corner_names:
        corner = library.corner(name)
        if corner.models != models or corner.temp not in temperatures:
            continue
        near = [k for k, v in enumerate(voltages) if abs(v - corner.vdd) <= SAME_VDD]
        if near:
            found.append((corner, near[0]))
    return found


def worst_entry(entries):
    """The entry whose difference takes the largest share of its allowance; ties go to the first."""
    if not entries:
        return None
    return max(entries, key=lambda e: abs(e["difference_ps"]) / e["allowance_ps"])


def grid_position(axis, value):
    found = [i for i, point in enumerate(axis) if same_axis((point,), (value,))]
    return found[0] if len(found) == 1 else None


def second_simulation(curves, corners, sheets=SHEETS):
    """Swept default-arc delays beside the written table entries at the coinciding corners."""
    check = {"ran": False, "reason": None, "corners": [], "missing": [], "absent": [], "errors": [],
             "entries": [], "worst": None, "passed": False, "bound_pct": BOUND_PCT, "bound_ps": BOUND_PS}
    if not corners:
        check["reason"] = "no corner of the set on these models lies at a sweep voltage and temperature"
        return check
    for corner, k in corners:
        path = liberty_path(corner, sheets)
        if not path.is_file():
            check["missing"].append({"corner": corner.name, "liberty": shown(path)})
            continue
        try:
            written = read_library(path)
        except CompareError as error:
            check["errors"].append(str(error))
            continue
        check["corners"].append({"corner": corner.name, "liberty": shown(path), "run": written.run})
        for curve in curves:
            if curve["when"]:
                continue
            arcs = written.arcs.get(curve["cell"])
            if arcs is None:
                if {"corner": corner.name, "cell": curve["cell"]} not in check["absent"]:
                    check["absent"].append({"corner": corner.name, "cell": curve["cell"]})
                continue
            key = (curve["related"], curve["output"], curve["kind"], "")
            table = arcs.get(key, {}).get(curve["table"])
            if table is None:
                check["errors"].append(f"{path.name}: {curve['cell']} has no {curve['table']} of {curve['arc']}")
                continue
            slews, loads, rows = table
            i, j = grid_position(slews, curve["slew"]), grid_position(loads, curve["load"])
            if i is None or j is None:
                check["errors"].append(f"{path.name}: {curve['slew']:g} ns and {curve['load']:g} pF of "
                                       f"{curve['cell']} {curve['arc']} are not a point of its grid")
                continue
            reference = rows[i][j] * written.ps_per_unit
            swept = curve["delays"][str(int(corner.temp))][k] * 1e3
            check["entries"].append({"corner": corner.name, "cell": curve["cell"], "arc": arc_words(curve),
                                     "table": curve["table"], "liberty_ps": reference, "swept_ps": swept,
                                     "difference_ps": swept - reference,
                                     "difference_pct": 100 * (swept - reference) / abs(reference)
                                     if reference else None,
                                     "allowance_ps": allowance_ps(reference)})
    if not check["corners"] and not check["errors"]:
        check["reason"] = ("no Liberty file of " + ", ".join(m["corner"] for m in check["missing"])
                           + f" in {shown(sheets)}")
        return check
    check["ran"] = True
    check["worst"] = worst_entry(check["entries"])
    within = all(abs(e["difference_ps"]) <= e["allowance_ps"] for e in check["entries"])
    check["passed"] = bool(check["entries"]) and within and not check["errors"]
    if not check["entries"] and not check["errors"]:
        check["reason"] = "no swept arc was found in the written libraries"
    return check


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def sections(library, set_name):
    """Model sections of a set's generated corners."""
    chosen = library.set(set_name)
    corners = chosen.get("generate", [])
    if not corners:
        raise InversionError(f"set {set_name} generates no corner, so it needs no inversion sweep")
    return sorted({library.corner(name).models for name in corners})


def sweep(set_name, workers=None, out=INVERSION, sheets=SHEETS, cells=None, models=None, progress=None,
          runs=RUNS):
    """Sweep the set's cells on each model section of its generated corners; returns records by section."""
    started = time.monotonic()
    library = config.load()
    chosen = library.set(set_name)
    cells = list(cells or chosen["cells"])
    models = list(models or sections(library, set_name))
    base = read_template(kit.shipped_liberty(library.template))
    shares = input_edge(base)
    plans, left_out = cell_plans(cells, base, library.grids)
    run = run_name("inversion", runs)

    jobs, owners = [], {}
    for section in models:
        for cell, plan in plans.items():
            ports, _ = kit.subckt(cell)
            for pin_plan in plan.pins:
                if pin_plan.kind == DISABLE:
                    continue
                for temp in TEMPERATURES:
                    job = sweep_job(cell, ports, pin_plan, section, temp, shares, run)
                    jobs.append(job)
                    owners[job.name] = (section, cell, pin_plan.key(), temp)
    jobs.sort(key=lambda j: -len(j.points))
    results = run_jobs(jobs, Path(runs) / run, workers=workers, progress=progress)
    wall = time.monotonic() - started

    records = {}
    for section in models:
        mine = [r for r in results if owners[r.name][0] == section]
        failed = {r.name: r.failures[:5] for r in mine if not r.ok}
        measured, curves = [], []
        for cell, plan in plans.items():
            for pin_plan in plan.pins:
                if pin_plan.kind == DISABLE:
                    continue
                by_temp = {owners[r.name][3]: r for r in mine if owners[r.name][1:3] == (cell, pin_plan.key())}
                if any(by_temp[temp].name in failed for temp in TEMPERATURES):
                    continue
                states, found = pin_curves(cell, pin_plan, by_temp)
                measured.append(states)
                curves.extend(found)
        check = second_simulation(curves, coinciding(library, chosen["corners"], section), sheets)
        record = {"models": section, "set": set_name, "run": run, "cells": cells,
                  "voltages": list(VOLTAGES), "temperatures": list(TEMPERATURES),
                  "pairs": [pair_name(p) for p in PAIRS], "arcs": curves, "measured": measured,
                  "left_out": left_out, "failed": failed, "check": check,
                  "jobs": len(mine), "transients": sum(r.transients for r in mine),
                  "cpu_s": sum(r.cpu for r in mine), "run_wall_s": wall, "run_sections": models,
                  "workers": workers or os.cpu_count()}
        write(record, Path(out) / section)
        records[section] = record
    return records


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

CSV_COLUMNS = ("cell", "arc", "when", "edge", "pair", "flips_V", "at_0p80V", "at_1p65V")


def csv_rows(record):
    rows = []
    for curve in record["arcs"]:
        for pair in record["pairs"]:
            entry = curve["flips"][pair]
            rows.append([curve["cell"], curve["arc"], curve["when"] or "", curve["edge"], pair,
                         " ".join(f"{v:.4f}" for v in entry["voltages"]) or "none",
                         SIGN_WORDS[entry["low"]], SIGN_WORDS[entry["high"]]])
    return rows


def write(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record["files"] = {"sweep": shown(folder / "sweep.json"), "csv": shown(folder / "inversion.csv"),
                       "png": shown(folder / "inversion.png")}
    write_csv(folder / "inversion.csv", CSV_COLUMNS, csv_rows(record))
    plot(record, folder / "inversion.png")
    (folder / "sweep.json").write_text(json.dumps(record, indent=1) + "\n")


def plot(record, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    voltages = record["voltages"]
    figure = Figure(figsize=(4.2 * len(PAIRS), 4.2), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, len(PAIRS), sharey=True)
    for axis, pair in zip(axes, PAIRS):
        name, flat, hidden = pair_name(pair), 0, 0
        for curve in record["arcs"]:
            cool, hot = curve["delays"][str(pair[0])], curve["delays"][str(pair[1])]
            # a change is a share of the cooler delay, which must be positive
            change = [100 * (b / a - 1) if a > 0 else math.nan for a, b in zip(cool, hot)]
            hidden += any(math.isnan(c) for c in change)
            line, = axis.plot(voltages, change, linewidth=0.7, alpha=0.8)
            crossings = curve["flips"][name]["voltages"]
            flat += not crossings
            axis.plot(crossings, [0.0] * len(crossings), "o", markersize=3.5, color=line.get_color())
        axis.axhline(0.0, color="black", linewidth=0.6)
        axis.set_title(f"{pair[0]} C to {pair[1]} C")
        axis.set_xlabel("supply (V)")
        axis.grid(True, linewidth=0.3)
        note = f"{flat} of {len(record['arcs'])} arcs do not flip"
        if hidden:
            note += f"\n{hidden} arcs not drawn where the cooler delay is not positive"
        axis.text(0.03, 0.03, note, transform=axis.transAxes, fontsize=8, va="bottom")
    axes[0].set_ylabel("delay(T2) / delay(T1) - 1 (%)")
    figure.suptitle(f"Change of delay at the table centre with temperature, {record['models']}, "
                    f"run {record['run']}", fontsize=10)
    figure.savefig(path, dpi=110)


REQUIRED = ("models", "run", "voltages", "temperatures", "pairs", "arcs", "left_out", "failed", "check",
            "transients", "cpu_s", "files")


def load(models, folder=INVERSION):
    """The saved sweep of one model section."""
    path = Path(folder) / models / "sweep.json"
    if not path.is_file():
        raise InversionError(f"{shown(path)}: no inversion sweep of {models}; run plinth inversion")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InversionError(f"{shown(path)}: not a sweep record ({error})")
    if not isinstance(record, dict):
        raise InversionError(f"{shown(path)}: not a sweep record")
    missing = [key for key in REQUIRED if key not in record]
    if missing:
        raise InversionError(f"{shown(path)}: no {', '.join(missing)}")
    if record["models"] != models:
        raise InversionError(f"{shown(path)}: a sweep of {record['models']}, not {models}")
    for curve in record["arcs"]:
        try:
            for pair in record["pairs"]:
                curve["flips"][pair]["voltages"]
            for temp in record["temperatures"]:
                _curve(f"{curve['cell']} {curve['arc']} at {temp} C", curve["delays"][str(temp)],
                       len(record["voltages"]))
        except (KeyError, TypeError) as error:
            raise InversionError(f"{shown(path)}: garbled arc entry ({error})")
    return record


# ----------------------------------------------------------------------
# Printout and report
# ----------------------------------------------------------------------

def arc_title(curve):
    when = f" when {curve['when']}" if curve["when"] else ""
    return f"{curve['cell']} {curve['arc']}{when} {curve['table']}"


def arc_words(curve):
    kind = "" if curve["kind"] == COMBINATIONAL else " " + curve["kind"].removeprefix("three_state_")
    when = f" when {curve['when']}" if curve["when"] else ""
    return f"{curve['related']} to {curve['output']}{kind}{when}"


def lines(record):
    """One line per arc curve."""
    found = []
    for curve in record["arcs"]:
        parts = [f"{pair} C {flip_text(curve['flips'][pair], record['voltages'])}" for pair in record["pairs"]]
        found.append(f"  {arc_title(curve)}: " + "; ".join(parts))
    return found


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def check_sentence(check):
    """The second simulation's outcome in a sentence or two."""
    if not check["ran"]:
        return (f"The swept delays were not compared with any written Liberty table, because {check['reason']}. "
                "This is no pass of that comparison.")
    compared = [c["corner"] for c in check["corners"]]
    text = ("No written Liberty file could be read." if not compared else
            f"At the sweep points that coincide with the directly characterised "
            f"{'corner' if len(compared) == 1 else 'corners'} {listing(compared)}, each default arc's swept delay "
            "was set beside the written Liberty table's entry at the same slew and load.")
    worst = check["worst"]
    if worst is not None:
        percent = "" if worst["difference_pct"] is None else f" ({worst['difference_pct']:+.2f} %)"
        text += (f" Of {len(check['entries'])} entries the worst differs by {worst['difference_ps']:+.2f} ps"
                 f"{percent}, {worst['cell']} {worst['arc']} {worst['table']} at {worst['corner']}, against "
                 f"{worst['allowance_ps']:.2f} ps allowed ({check['bound_pct']:g} % or {check['bound_ps']:g} ps, "
                 "whichever is larger).")
    if check["errors"]:
        text += f" {len(check['errors'])} entries could not be compared, the first because of {check['errors'][0]}."
    if check["missing"]:
        text += (f" No Liberty file was found for {listing(m['corner'] for m in check['missing'])}, so "
                 f"{'that corner was' if len(check['missing']) == 1 else 'those corners were'} not compared.")
    if check["absent"]:
        lacking = sorted(f"{entry['cell']} at {entry['corner']}" for entry in check["absent"])
        text += f" The written libraries lack {listing(lacking)}, which were not compared."
    text += " The comparison passed." if check["passed"] else " The comparison FAILED."
    return text


def report_lines(record, corner):
    """Markdown body of a generated corner's inversion section."""
    if record["models"] != corner.models:
        raise InversionError(f"{corner.name} takes {corner.models}, but the sweep is of {record['models']}")
    voltages, temps = record["voltages"], record["temperatures"]
    pairs = [pair.split("/") for pair in record["pairs"]]
    found = [f"The table below gives the supply voltage at which the slope of delay against temperature changes "
             f"sign between each pair of temperatures, for every arc and output edge of the cells swept. Delay was "
             f"simulated at the centre of each arc's table, its middle slew and middle external load, from "
             f"{voltages[0]:.2f} to {voltages[-1]:.2f} V in {voltages[1] - voltages[0]:.2f} V steps at "
             + ", ".join(f"{t}" for t in temps[:-1]) + f" and {temps[-1]} C on {record['models']}, the transistor "
             f"models of {corner.name}. A default arc takes its slowest side state at each voltage and "
             "temperature. Where the sign holds over the whole sweep, the entry says whether delay is slower or "
             "faster when hot.", "",
             "| Cell | Arc | Edge | " + " | ".join(f"{a} and {b} C" for a, b in pairs) + " |",
             "|------|-----|------|" + "|".join("-" * (len(f" {a} and {b} C ")) for a, b in pairs) + "|"]
    for curve in record["arcs"]:
        cells = []
        for pair in record["pairs"]:
            entry = curve["flips"][pair]
            cells.append(" and ".join(f"{v:.3f} V" for v in entry["voltages"])
                         or f"none, {SIGN_WORDS[entry['high']]}")
        found.append(f"| {curve['cell']} | {arc_words(curve)} | {curve['edge']} | " + " | ".join(cells) + " |")
    found += ["", f"The plot {record['files']['png']} shows the change of delay between each pair of temperatures "
              "against the supply, one line per arc, with the flips marked."]
    for entry in record["left_out"]:
        arc = f"the {entry['arc'].split('-')[-1]} arc of {entry['cell']}" if entry["arc"] else entry["cell"]
        found.append(f"The sweep leaves out {arc}, because {entry['reason'].removeprefix('not built: ')}.")
    if record["failed"]:
        found.append(f"{len(record['failed'])} sweep jobs FAILED and their arcs are not in the table, first "
                     f"{next(iter(record['failed']))}.")
    found += ["", check_sentence(record["check"]), "",
              f"The figures of this section come from run {record['run']}, whose {record['jobs']} ngspice runs on "
              f"{record['models']} took {record['cpu_s']:.1f} CPU seconds over {record['transients']} transients."]
    return found
