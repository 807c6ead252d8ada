# ----------------------------------------------------------------------
# sweep.py
# Fine load sweep of one arc's table rows
# ----------------------------------------------------------------------

import json
from dataclasses import dataclass

import numpy

from .. import config, kit
from ..characterise.decks import CROSSING_FLOOR, CROSSING_SHARE
from ..characterise.jobs import cell_points, input_edge, pin_jobs
from ..characterise.plan import plan_cell
from ..liberty.lookup import linear
from ..liberty.reader import read_template

NEIGHBOURS = 2      # loads each side of a judged point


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
    """Largest distance (ns) of a point from the parabola through its neighbours.

    The parabola through the NEIGHBOURS loads on each side follows any smooth
    bend of the row, so the distance is what the measurement adds: a jump or
    jitter from one load to the next. The end points have no neighbours on
    one side and are not judged.
    """
    if len(values) != len(loads):
        raise SweepError(f"a row of {len(values)} values on {len(loads)} loads")
    if len(values) < 2 * NEIGHBOURS + 1:
        raise SweepError(f"a row of {len(values)} points is too short for {NEIGHBOURS} neighbours each side")
    loads, values = numpy.asarray(loads), numpy.asarray(values)
    worst = 0.0
    for k in range(NEIGHBOURS, len(values) - NEIGHBOURS):
        around = [m for m in range(k - NEIGHBOURS, k + NEIGHBOURS + 1) if m != k]
        fit = numpy.polyfit(loads[around], values[around], 2)
        worst = max(worst, abs(float(values[k] - numpy.polyval(fit, loads[k]))))
    return worst


def sweep(cell, related, corner_name, slews, loads, tables, run, folder, workers=None, kind=None, split=None):
    """Rows of some tables of one arc in every sensitising state, at fine loads.

    Returns the arc's grid, the swept loads, rows keyed by state label and
    table name, and with split the same rows simulated again with every
    largest step divided by split. Without kind the related pin must have
    one arc.
    """
    if split is not None and split <= 1:
        raise SweepError(f"a step split of {split} divides nothing")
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

    loads = swept_loads(loads, grid[1])
    pin_plan.slews, pin_plan.loads = tuple(slews), loads
    rows = simulated_rows(plan, corner, base, tables, run, folder, workers, 1, library.release)
    finer = None
    if split is not None:
        finer = simulated_rows(plan, corner, base, tables, run, folder / f"split-{split}", workers, split,
                               library.release)
    return grid, loads, rows, finer


def swept_loads(loads, grid_loads):
    """The loads asked for and the grid loads that enclose them.

    Every grid load from the last one at or below the first load to the
    first one at or above the last joins, so lookup along a row never
    extrapolates.
    """
    low = max((c for c in grid_loads if c <= loads[0]), default=loads[0])
    high = min((c for c in grid_loads if c >= loads[-1]), default=loads[-1])
    return tuple(sorted(set(loads) | {c for c in grid_loads if low <= c <= high}))


def simulated_rows(plan, corner, base, tables, run, folder, workers, split, release):
    from ..run import run_jobs

    ports, _ = kit.subckt(plan.cell)
    jobs = pin_jobs(plan.cell, ports, plan.pins[0], corner, input_edge(base), run, split=split,
                    release=release)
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
        raise SweepError(f"no state of {plan.cell} {plan.pins[0].related} gives {', '.join(missing)}")
    return rows


@dataclass(frozen=True)
class StepError:
    change: float           # largest change of the row (ns)
    share:  float | None    # largest change over the step rule's allowance, delay tables only
    delay:  float | None    # the finer row's delay where that share was found (ns)


def allowance(delay):
    """Crossing error (ns) the step rule allows at a delay (ns)."""
    return max(CROSSING_SHARE * abs(delay), CROSSING_FLOOR * 1e9)


def step_error(rows, finer):
    """Each row's change when the largest step is divided, by row key and slew index."""
    if set(rows) != set(finer):
        raise SweepError("the finer rows are not the same rows")
    found = {}
    for key, table_rows in rows.items():
        delay_table = key[1] in ("cell_rise", "cell_fall")
        for index, row in enumerate(table_rows):
            other = finer[key][index]
            if len(other) != len(row):
                raise SweepError(f"the finer row {key} {index} has {len(other)} values, not {len(row)}")
            change = max(abs(a - b) for a, b in zip(row, other))
            share, delay = None, None
            if delay_table:
                share, delay = max((abs(a - b) / allowance(b), b) for a, b in zip(row, other))
            found[(key, index)] = StepError(change, share, delay)
    return found


def step_cells(step):
    share = "" if step.share is None else f"{step.share:.2f}"
    return f" {1e3 * step.change:.2f} | {share} |"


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

def report(path, cell, related, corner, tables, run, grid, slews, loads, rows, bound, whole, kind=None,
           finer=None, split=None):
    arc = arc_name(related, kind)
    steps = step_error(rows, finer) if finer is not None else None
    lines = [f"# Load sweep of {cell} {arc}, {', '.join(tables)}, at {corner}", "",
             f"Generated by `plinth sweep` in run {run}. Do not edit; run it again.", "",
             "## 1. Sweep", "",
             f"The run simulated {' and '.join(tables)} of the {arc} arcs in every sensitising state that gives "
             f"them, at the slews {', '.join(f'{s:g}' for s in slews)} ns and at {len(loads)} loads from "
             f"{loads[0]:g} to {loads[-1]:g} pF. Roughness is the largest distance of a point from the parabola "
             f"through its {NEIGHBOURS} neighbouring loads on each side. The parabola follows any smooth bend of the "
             "row, so roughness is what the measurement adds from one load to the next. Lookup error is bilinear "
             "lookup on the committed grid's loads against the swept row, and its share is of the quarter bound "
             f"({bound.pct} % or {bound.ps} ps, whichever is larger)."
             + (f" Step error is the largest change of the row when every transient is simulated again with its "
                f"largest step divided by {split}, and its allowance share is the largest change over what the step "
                f"rule allows a crossing ({100 * CROSSING_SHARE:g} % of the delay or {CROSSING_FLOOR * 1e12:g} ps)."
                if steps is not None else ""), "",
             "The table below gives these figures for every row, with the row's values at its ends.", "",
             "| State | Table | Slew (ns) | At first load (ps) | At last load (ps) | Roughness (ps) "
             "| Worst lookup error (ps) | Its share |"
             + (" Step error (ps) | Of its allowance |" if steps is not None else ""),
             "|-------|-------|-----------|--------------------|-------------------|----------------"
             "|-------------------------|-----------|"
             + ("-----------------|------------------|" if steps is not None else "")]
    crossing, rough, shares = 0, [], []
    for key, table_rows in rows.items():
        label, table = key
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
                         f"{1e3 * rough[-1]:.2f} | {worst} | {judged} |"
                         + (step_cells(steps[(key, index)]) if steps is not None else ""))

    count = len(rough)
    lines += ["", "## 2. Reading", "",
              (f"The roughest of the {count} rows" if count > 1 else "The row")
              + f" has a point {1e3 * max(rough):.2f} ps from the parabola through its neighbours, "
              f"{1e3 * max(rough) / bound.ps:.2f} times the quarter bound's floor of {bound.ps} ps. "
              + (f"{crossing} of the {count} rows pass through zero delay within the sweep, where only the "
                 "bound's floor in picoseconds holds and a percentage of the value means little."
                 if crossing else "No row passes through zero delay within the sweep.")]
    if steps is not None:
        largest = max(step.change for step in steps.values())
        lines += ["", f"Dividing the largest step by {split} moved the rows by at most {1e3 * largest:.2f} ps, "
                  f"{1e3 * largest / bound.ps:.2f} times the quarter bound's floor."]
        judged = [step for step in steps.values() if step.share is not None]
        if judged:
            worst = max(judged, key=lambda step: step.share)
            lines[-1] += (f" Against the step rule's own allowance the largest change was {worst.share:.2f} times it, "
                          f"at a delay of {1e3 * worst.delay:.2f} ps.")
    if shares:
        quarter, entire = (max(pair[k] for pair in shares) for k in (0, 1))
        lines += ["", f"Lookup on the committed grid misses the rows by at most {quarter:.2f} times the quarter "
                  f"bound and {entire:.2f} times the whole bound ({whole.pct} % or {whole.ps} ps)."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
