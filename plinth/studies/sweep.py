# ----------------------------------------------------------------------
# sweep.py
# Fine load sweep of one arc's table rows
# ----------------------------------------------------------------------

import json

import numpy

from .. import config, kit
from ..characterise.jobs import cell_points, pin_jobs, thresholds
from ..characterise.plan import plan_cell
from ..liberty.lookup import linear
from ..liberty.reader import read_template

FIT_DEGREE = 5      # smooth curve a row is judged against


class SweepError(Exception):
    pass


def load_steps(text):
    """Loads from START:STOP:STEP in pF, both ends included."""
    try:
        start, stop, step = (float(x) for x in text.split(":"))
    except ValueError:
        raise SweepError(f"loads {text!r} are not START:STOP:STEP")
    if step <= 0 or stop <= start:
        raise SweepError(f"loads {text!r} do not increase")
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + k * step, 9) for k in range(count))


def roughness(loads, values):
    """Largest distance (ns) of a row from a smooth polynomial fit through it."""
    if len(values) <= FIT_DEGREE + 1:
        raise SweepError(f"a row of {len(values)} points is too short for a degree-{FIT_DEGREE} fit")
    loads, values = numpy.asarray(loads), numpy.asarray(values)
    fit = numpy.polyval(numpy.polyfit(loads, values, FIT_DEGREE), loads)
    return float(numpy.max(numpy.abs(values - fit)))


def sweep(cell, related, corner_name, slews, loads, tables, run, folder, workers=None, kind=None):
    """Rows of some tables of one arc in every sensitising state, at fine loads.

    Returns the arc's grid, the swept loads and rows keyed by state label
    and table name. Without kind the related pin must have one arc.
    """
    from ..run import run_jobs

    library = config.load()
    corner = library.corner(corner_name)
    base = read_template(kit.shipped_liberty(library.template))
    plan = plan_cell(base.cell(cell), library.grids)
    plan.pins = [p for p in plan.pins if p.related == related and kind in (None, p.kind)]
    if not plan.pins:
        raise SweepError(f"{cell} has no arc from {related}" + (f" of type {kind}" if kind else ""))
    if len(plan.pins) > 1:
        raise SweepError(f"{cell} has {len(plan.pins)} arcs from {related}; name one with its timing type "
                         f"({', '.join(sorted(p.kind for p in plan.pins))})")
    pin_plan = plan.pins[0]
    grid = (pin_plan.slews, pin_plan.loads)

    # the grid's own loads within the range join the sweep, so lookup along the row can be judged
    loads = tuple(sorted(set(loads) | {c for c in grid[1] if loads[0] <= c <= loads[-1]}))
    ports, devices = kit.subckt(cell)
    pin_plan.slews, pin_plan.loads = tuple(slews), loads
    jobs = pin_jobs(cell, ports, devices, pin_plan, corner, thresholds(base), run)
    results = run_jobs(jobs, folder, workers=workers)
    points = cell_points(plan, corner, results, run)
    if points["failed"]:
        raise SweepError(f"sweep failed: {json.dumps(points['failed'])[:400]}")

    rows = {}
    for pin in points["pins"]:
        for state in pin["states"]:
            for table in tables:
                if table in state["tables"]:
                    rows[(state["label"], table)] = state["tables"][table]
    missing = [t for t in tables if not any(table == t for _, table in rows)]
    if missing:
        raise SweepError(f"no state of {cell} {related} gives {', '.join(missing)}")
    return grid, loads, rows


def arc_name(related, kind=None):
    return related if kind is None else f"{related} {kind.removeprefix('three_state_')}"


def report_name(cell, related, corner, kind=None):
    return f"sweep-{cell}-{arc_name(related, kind).replace(' ', '-')}-{corner}.md"


def grid_error(grid, slews, loads, row_values, slew_index):
    """Lookup on the grid's own loads of the swept row, against the row (ns).

    The swept slew must be a grid slew, so lookup along the row is linear
    interpolation between the grid's loads.
    """
    grid_slews, grid_loads = grid
    if slews[slew_index] not in grid_slews:
        raise SweepError(f"slew {slews[slew_index]} is not on the grid")
    on_grid = dict(zip(loads, row_values))
    used = [load for load in grid_loads if loads[0] <= load <= loads[-1]]
    missing = [load for load in used if load not in on_grid]
    if len(used) < 2 or missing:
        raise SweepError(f"the sweep does not hold two or more grid loads ({missing or used})")
    return [linear(used, [on_grid[c] for c in used], load).value - value for load, value in zip(loads, row_values)]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(path, cell, related, corner, tables, run, grid, slews, loads, rows, bound, whole, kind=None):
    arc = arc_name(related, kind)
    lines = [f"# Load sweep of {cell} {arc}, {', '.join(tables)}, at {corner}", "",
             f"Generated by `plinth sweep` in run {run}. Do not edit; run it again.", "",
             "## 1. Sweep", "",
             f"The run simulated {' and '.join(tables)} of the {arc} arcs in every sensitising state that gives "
             f"them, at the slews {', '.join(f'{s:g}' for s in slews)} ns and at {len(loads)} loads from "
             f"{loads[0]:g} to {loads[-1]:g} pF. Roughness is the largest distance of a row from a "
             f"degree-{FIT_DEGREE} polynomial fit through it, which a smooth curve keeps well below the refinement "
             "bound. Lookup error is bilinear lookup on the committed grid's loads against the swept row, and its "
             f"share is of the quarter bound ({bound.pct} % or {bound.ps} ps, whichever is larger).", "",
             "The table below gives both for every row, with the row's values at its ends.", "",
             "| State | Table | Slew (ns) | At first load (ps) | At last load (ps) | Roughness (ps) "
             "| Worst lookup error (ps) | Its share |",
             "|-------|-------|-----------|--------------------|-------------------|----------------"
             "|-------------------------|-----------|"]
    crossing, rough, shares = 0, [], []
    for (label, table), table_rows in rows.items():
        for index, slew in enumerate(slews):
            row = table_rows[index]
            rough.append(roughness(loads, row))
            crossing += (min(row) < 0 < max(row))
            if slew in grid[0]:
                errors = grid_error(grid, slews, loads, row, index)
                share, error = max((bound.share(value + e, value), e) for value, e in zip(row, errors))
                shares.append((share, max(whole.share(value + e, value) for value, e in zip(row, errors))))
                worst, judged = f"{1e3 * error:+.2f}", f"{share:.2f}"
            else:
                worst, judged = "slew not on the grid", ""
            lines.append(f"| {label} | {table} | {slew:g} | {1e3 * row[0]:.2f} | {1e3 * row[-1]:.2f} | "
                         f"{1e3 * rough[-1]:.2f} | {worst} | {judged} |")

    count = len(rough)
    lines += ["", "## 2. Reading", "",
              (f"The roughest of the {count} rows" if count > 1 else "The row")
              + f" lies {1e3 * max(rough):.2f} ps from its fit, "
              f"{1e3 * max(rough) / bound.ps:.2f} times the quarter bound's floor of {bound.ps} ps. "
              + (f"{crossing} of the {count} rows pass through zero delay within the sweep, where only the "
                 "bound's floor in picoseconds holds and a percentage of the value means little."
                 if crossing else "No row passes through zero delay within the sweep.")]
    if shares:
        quarter, entire = (max(pair[k] for pair in shares) for k in (0, 1))
        lines += ["", f"Lookup on the committed grid misses the rows by at most {quarter:.2f} times the quarter "
                  f"bound and {entire:.2f} times the whole bound ({whole.pct} % or {whole.ps} ps)."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
