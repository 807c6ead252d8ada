# ----------------------------------------------------------------------
# refine.py
# Grid refinement: midpoints where bilinear lookup misses
# ----------------------------------------------------------------------

import copy
import json
from dataclasses import dataclass, field

from ..liberty.lookup import bilinear
from ..liberty.model import DELAY_TABLES
from .tables import assemble

CLOSE = 1e-12


@dataclass
class Miss:
    cell:    str
    output:  str
    arc:     str              # related pin, when
    table:   str
    corner:  str
    slew:    float
    load:    float
    table_value:    float     # bilinear from the grid (ns)
    simulated:      float     # ngspice at the point (ns)
    share:          float     # error over the larger of the two bounds

    @property
    def error_ps(self):
        return (self.table_value - self.simulated) * 1e3

    @property
    def error_pct(self):
        return 100 * (self.table_value - self.simulated) / abs(self.simulated)


@dataclass
class Round:
    number:   int
    grid:     dict                              # output -> (slews, loads) checked
    misses:   list = field(default_factory=list)
    added:    dict = field(default_factory=dict)  # output -> (slews added, loads added)
    worst:    dict = field(default_factory=dict)  # output -> worst |error| as share of its bound


# ----------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------

def midpoints(axis, only_near=None):
    """Midpoint of every interval, or of those touching a point in only_near."""
    mids = []
    for low, high in zip(axis, axis[1:]):
        if only_near is None or any(abs(x - low) < CLOSE or abs(x - high) < CLOSE for x in only_near):
            mids.append(0.5 * (low + high))
    return mids


def lattice(axis, mids):
    return tuple(sorted(set(axis) | set(mids)))


def position(axis, value):
    for index, x in enumerate(axis):
        if abs(x - value) < CLOSE:
            return index
    raise ValueError(f"{value} is not on the axis")


def exceeds(table_value, simulated, bound_pct, bound_ps):
    """True where the lookup misses by more than the larger of the two bounds."""
    allowed = max(bound_pct / 100 * abs(simulated), bound_ps * 1e-3)
    return abs(table_value - simulated) > allowed


def share_of_bound(table_value, simulated, bound_pct, bound_ps):
    allowed = max(bound_pct / 100 * abs(simulated), bound_ps * 1e-3)
    return abs(table_value - simulated) / allowed


# ----------------------------------------------------------------------
# Checking one group table on a lattice
# ----------------------------------------------------------------------

def check_table(grid_slews, grid_loads, slews, loads, rows, bound_pct, bound_ps):
    """Lattice points where bilinear lookup on the grid misses the simulated value.

    rows is the table simulated on the lattice (slews by loads). Returns the
    misses as (slew, load, table value, simulated) and the worst share of bound.
    """
    sub = [[rows[position(slews, s)][position(loads, c)] for c in grid_loads] for s in grid_slews]
    misses, worst = [], 0.0
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            on_grid = any(abs(slew - s) < CLOSE for s in grid_slews) and \
                      any(abs(load - c) < CLOSE for c in grid_loads)
            if on_grid:
                continue
            value = bilinear(grid_slews, grid_loads, sub, slew, load).value
            worst = max(worst, share_of_bound(value, rows[i][j], bound_pct, bound_ps))
            if exceeds(value, rows[i][j], bound_pct, bound_ps):
                misses.append((slew, load, value, rows[i][j]))
    return misses, worst


def flagged(misses, grid_slews, grid_loads):
    """Midpoints to insert: an axis is flagged by misses on its grid lines of the
    other axis; a miss at a cell centre flags both only where its row and column
    are otherwise clean."""
    on_slews = lambda s: any(abs(s - x) < CLOSE for x in grid_slews)
    on_loads = lambda c: any(abs(c - x) < CLOSE for x in grid_loads)
    slews = {s for s, c, _, _ in misses if not on_slews(s) and on_loads(c)}
    loads = {c for s, c, _, _ in misses if on_slews(s) and not on_loads(c)}
    for s, c, _, _ in misses:
        if not on_slews(s) and not on_loads(c) and s not in slews and c not in loads:
            slews.add(s)
            loads.add(c)
    return sorted(slews), sorted(loads)


# ----------------------------------------------------------------------
# Lattice plans
# ----------------------------------------------------------------------

def lattice_plan(plan, grids, candidates):
    """Copy of a cell plan whose pins simulate grid points and candidate midpoints."""
    wide = copy.deepcopy(plan)
    for pin_plan in wide.pins:
        slews, loads = grids[pin_plan.output]
        mid_slews, mid_loads = candidates[pin_plan.output]
        pin_plan.slews = lattice(slews, mid_slews)
        pin_plan.loads = lattice(loads, mid_loads)
    return wide


def check_cell(plan, wide, points_by_corner, grids, bound_pct, bound_ps):
    """Misses of every group table of a cell at every corner, and the worst share per output."""
    misses, worst = [], {}
    for corner, points in points_by_corner.items():
        tables = assemble(wide, points)
        failed = [key for key in tables.left_out if key != "capacitance"]
        if failed:
            raise RuntimeError(f"{plan.cell} at {corner}: arcs {', '.join(failed)} failed")
        for group in tables.groups:
            output = next(p.output for p in plan.pins if p.related == group.timing.related_pin)
            slews, loads = grids[output]
            for name in DELAY_TABLES:
                found, share = check_table(slews, loads, group.slews, group.loads, group.tables[name],
                                           bound_pct, bound_ps)
                worst[output] = max(worst.get(output, 0.0), share)
                arc = f"{group.timing.related_pin} {group.timing.when or 'default'}"
                misses += [Miss(plan.cell, output, arc, name, corner, s, c, v, r,
                                share_of_bound(v, r, bound_pct, bound_ps)) for s, c, v, r in found]
    return misses, worst


# ----------------------------------------------------------------------
# Refinement run
# ----------------------------------------------------------------------

GRID_MARKER = "# Grids written by plinth refine"


def grid_section(grids, run, shipped):
    lines = [GRID_MARKER + f", run {run}. Rerun it to change them.", ""]
    for (cell, output), (slews, loads) in sorted(grids.items()):
        if (slews, loads) == shipped[(cell, output)]:
            continue
        lines += ["[[grid]]",
                  f'cell  = "{cell}"',
                  f'pin   = "{output}"',
                  "slews = [" + ", ".join(f"{x:.6g}" for x in slews) + "]",
                  "loads = [" + ", ".join(f"{x:.6g}" for x in loads) + "]",
                  ""]
    return "\n".join(lines)


def store_grids(path, grids, run, shipped):
    text = path.read_text()
    head = text.split(GRID_MARKER)[0].rstrip("\n") + "\n\n"
    path.write_text(head + grid_section(grids, run, shipped))


def refine(set_name="full", corner_names=None, rounds=None, workers=None, cell_names=None):
    from .. import config, kit
    from ..liberty.reader import read_template
    from ..run import run_jobs
    from ..sheet import RUNS, plan, run_name
    from .jobs import cell_points, pin_jobs, thresholds

    library  = config.load()
    settings = library.refine
    corners  = [library.corner(c) for c in (corner_names or settings["corners"])]
    rounds   = rounds or settings["rounds"]
    bound_pct, bound_ps = settings["bound_pct"], settings["bound_ps"]
    run = run_name("refine")
    print(f"plinth refine: run {run}, corners {', '.join(c.name for c in corners)}, "
          f"at most {rounds} rounds", flush=True)

    base = read_template(kit.shipped_liberty(library.template))
    shares = thresholds(base)
    # refinement starts from the shipped vectors, never from committed grids
    plans, not_built = plan(library, cell_names or library.set(set_name)["cells"], base, grids={})
    shipped = {(c, p.output): (p.slews, p.loads) for c, cell_plan in plans.items() for p in cell_plan.pins}
    grids = {(c, p.output): (p.slews, p.loads) for c, cp in plans.items() for p in cp.pins}
    near = {key: (None, None) for key in grids}
    history = []

    for number in range(1, rounds + 1):
        candidates = {key: (midpoints(grids[key][0], near[key][0]), midpoints(grids[key][1], near[key][1]))
                      for key in near}
        candidates = {key: mids for key, mids in candidates.items() if mids[0] or mids[1]}
        if not candidates:
            break
        jobs, wide_plans = [], {}
        for cell, cell_plan in plans.items():
            outputs = {o for (c, o) in candidates if c == cell}
            if not outputs:
                continue
            wide = lattice_plan(cell_plan, {o: grids[(cell, o)] for o in outputs},
                                {o: candidates[(cell, o)] for o in outputs})
            wide.pins = [p for p in wide.pins if p.output in outputs]
            wide_plans[cell] = wide
            ports, devices = kit.subckt(cell)
            for corner in corners:
                for pin_plan in wide.pins:
                    jobs += pin_jobs(cell, ports, devices, pin_plan, corner, shares, run)
        jobs.sort(key=lambda j: -len(j.points))
        print(f"round {number}: {len(jobs)} jobs, {sum(len(j.points) for j in jobs)} points", flush=True)
        results = run_jobs(jobs, RUNS / run / f"round-{number}", workers=workers)
        failed = [r for r in results if not r.ok]
        if failed:
            raise SystemExit("refine: " + "; ".join(f"{r.name}: {r.failures[0]}" for r in failed[:5]))

        record = Round(number=number, grid={key: grids[key] for key in candidates})
        for cell, wide in wide_plans.items():
            points = {corner.name: cell_points(wide, corner, results, run) for corner in corners}
            outputs = {p.output: grids[(cell, p.output)] for p in wide.pins}
            misses, worst = check_cell(plans[cell], wide, points, outputs, bound_pct, bound_ps)
            record.misses += misses
            for output, (slews, loads) in outputs.items():
                record.worst[(cell, output)] = worst.get(output, 0.0)
                mine = [(m.slew, m.load, m.table_value, m.simulated) for m in misses if m.output == output]
                add_slews, add_loads = flagged(mine, slews, loads)
                record.added[(cell, output)] = (add_slews, add_loads)
                grids[(cell, output)] = (lattice(slews, add_slews), lattice(loads, add_loads))
                near[(cell, output)] = (add_slews, add_loads)
        history.append(record)
        folder = RUNS / run / f"round-{number}"
        (folder / "misses.json").write_text(json.dumps([dict(vars(m), error_pct=m.error_pct, error_ps=m.error_ps)
                                                        for m in record.misses], indent=0) + "\n")
        (folder / "round.json").write_text(json.dumps({
            "number": number,
            "grid":   [[c, o, list(g[0]), list(g[1])] for (c, o), g in record.grid.items()],
            "added":  [[c, o, a, b] for (c, o), (a, b) in record.added.items()],
            "worst":  [[c, o, w] for (c, o), w in record.worst.items()]}) + "\n")
        near = {key: value for key, value in near.items() if value[0] or value[1]}
        print(f"round {number}: {len(record.misses)} misses, "
              f"{sum(len(a) + len(b) for a, b in record.added.values())} points added", flush=True)

    store_grids(config.SHEET, grids, run, shipped)
    return run, corners, shipped, grids, history, not_built


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def rounds_sentence(history):
    if len(history) < 2:
        return f"The run made {len(history)} round."
    return (f"The run made {len(history)} rounds, and each round after the first checked only the "
            "intervals beside points inserted in the round before.")


def report(path, run, corners, shipped, grids, history, not_built, bound_pct, bound_ps):
    lines = [
        "# Grid refinement",
        "",
        f"Generated by `plinth refine` in run {run}. Do not edit; run it again.",
        "",
        "## 1. Method",
        "",
        f"The run simulated the midpoint of every interval of each output's grid, in both axes and the last "
        f"interval included, at {', '.join(c.name for c in corners)}. A midpoint was inserted where bilinear "
        f"lookup on the grid missed any delay or transition table of any arc by more than {bound_pct} % or "
        f"{bound_ps} ps, whichever is larger. " + rounds_sentence(history) + " Shipped points were kept.",
        "",
        "## 2. Grids",
        "",
        "The table below gives each output's grid before and after, and the worst lookup error of each round "
        "as a share of its bound (above 1 is a miss).",
        "",
        "| Cell | Pin | Shipped | Refined | Slews added | Loads added (pF) | "
        + " | ".join(f"Worst, round {r.number}" for r in history) + " |",
        "|------|-----|---------|---------|-------------|------------------|"
        + "|".join("-" * 16 for _ in history) + "|",
    ]
    for key in sorted(grids):
        cell, output = key
        before, after = shipped[key], grids[key]
        added_slews = [x for x in after[0] if x not in before[0]]
        added_loads = [x for x in after[1] if x not in before[1]]
        worst = [f"{r.worst[key]:.2f}" if key in r.worst else "not checked" for r in history]
        lines.append(f"| {cell} | {output} | {len(before[0])}x{len(before[1])} | {len(after[0])}x{len(after[1])} | "
                     f"{', '.join(f'{x:.5g}' for x in added_slews) or 'none'} | "
                     f"{', '.join(f'{x:.5g}' for x in added_loads) or 'none'} | " + " | ".join(worst) + " |")
    last = history[-1] if history else None
    lines += ["", "## 3. Tables that missed in the last round", ""]
    if not last or not last.misses:
        lines.append("No table missed in the last round.")
    else:
        lines += [f"The outputs below had tables that missed in round {last.number}, the last. Their midpoints "
                  "were inserted but not simulated again, so signoff's between-point items are the check on "
                  "them. The run folder's misses.json lists every miss.", "",
                  "The worst miss of each output is the one furthest past its bound, as a share of the "
                  "bound.", "",
                  "| Cell | Pin | Tables | Worst share | Its error | Arc, table and corner of the worst |",
                  "|------|-----|--------|-------------|-----------|-------------------------------------|"]
        for cell, output in sorted({(m.cell, m.output) for m in last.misses}):
            mine = [m for m in last.misses if (m.cell, m.output) == (cell, output)]
            tables = len({(m.arc, m.table) for m in mine})
            worst = max(mine, key=lambda m: m.share)
            lines.append(f"| {cell} | {output} | {tables} | {worst.share:.2f} | {worst.error_pct:+.2f} % "
                         f"({worst.error_ps:+.2f} ps) | {worst.arc}, {worst.table}, {worst.corner} |")
    if not_built:
        lines += ["", "## 4. Cells not refined", "",
                  "The cells below were not refined, because their arcs are not characterised yet.", ""]
        lines += [f"- {cell}: {reason}" for cell, reason in not_built.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
