# ----------------------------------------------------------------------
# refine.py
# Grid refinement: quarter points where bilinear lookup misses
# ----------------------------------------------------------------------

import copy
import json
import tomllib
from dataclasses import dataclass, field, replace

from ..liberty.lookup import bilinear
from ..liberty.model import arc_key

QUARTERS = (0.25, 0.5, 0.75)
AXES     = ("slew", "load")

# statuses of an arc's grid
OPEN        = "open"
MET         = "met"
ROUND_LIMIT = "round limit"
POINT_LIMIT = "point limit"
LIMITS      = (ROUND_LIMIT, POINT_LIMIT)


class RefineError(Exception):
    pass


@dataclass(frozen=True)
class Bound:
    pct: float
    ps:  float

    def allowed(self, simulated):
        """Allowed error (ns) at a simulated value (ns): the larger of the two terms."""
        return max(self.pct / 100 * abs(simulated), self.ps * 1e-3)

    def share(self, table_value, simulated):
        return abs(table_value - simulated) / self.allowed(simulated)


@dataclass
class Sample:
    """One sampled point of one table, judged against lookup on the grid."""
    table:       tuple       # arc key, when, table name, corner
    slew:        float
    load:        float
    interval:    tuple       # axis, low, high
    table_value: float       # bilinear from the grid (ns)
    simulated:   float       # ngspice at the point (ns)
    share:       float       # error over the quarter bound

    @property
    def error_ps(self):
        return (self.table_value - self.simulated) * 1e3

    @property
    def error_pct(self):
        return 100 * (self.table_value - self.simulated) / abs(self.simulated)

    def describe(self):
        arc, when, name, corner = self.table
        return f"{arc} {when}, {name}, {corner}, at {self.slew:.6g} ns and {self.load:.6g} pF"


@dataclass
class ArcGrid:
    """Refinement state of one arc's grid (related pin, output and timing type)."""
    cell:    str
    arc:     str
    slews:   tuple
    loads:   tuple
    limit:   int                                   # table points
    status:  str = OPEN
    touched: dict = None                           # axis -> intervals to sample
    new:     dict = None                           # axis -> lines inserted in the round before
    worst:   list = field(default_factory=list)    # worst share of each sampled round
    added:   list = field(default_factory=list)    # (slews, loads) inserted after each round
    misses:  list = field(default_factory=list)    # samples that missed in the last sampled round
    dropped: int = 0                               # insertions the point limit refused

    def __post_init__(self):
        self.slews, self.loads = tuple(self.slews), tuple(self.loads)
        if self.touched is None:
            self.touched = {"slew": set(intervals(self.slews)), "load": set(intervals(self.loads))}
        if self.new is None:
            self.new = {"slew": set(), "load": set()}

    @property
    def key(self):
        return (self.cell, self.arc)

    @property
    def size(self):
        return len(self.slews) * len(self.loads)

    def axis(self, name):
        return self.slews if name == "slew" else self.loads


# ----------------------------------------------------------------------
# Axes and samples
# ----------------------------------------------------------------------

def rounded(value):
    # six digits, as the grids are committed, so a committed point is the simulated one
    return float(f"{value:.6g}")


def intervals(axis):
    return list(zip(axis, axis[1:]))


def quarter_points(low, high):
    return [rounded(low + share * (high - low)) for share in QUARTERS]


def sample_points(grid):
    """Off-grid points to simulate, each with the interval it samples.

    Every touched interval is sampled at its quarter points on every grid
    line of the other axis. A line inserted in the round before has new
    intervals all along it, so every interval is sampled on it.
    """
    points = {}
    for name, other in (("slew", "load"), ("load", "slew")):
        for low, high in intervals(grid.axis(name)):
            every = (low, high) in grid.touched[name]
            for value in quarter_points(low, high):
                for line in grid.axis(other):
                    if every or line in grid.new[other]:
                        point = (value, line) if name == "slew" else (line, value)
                        points[point] = (name, low, high)
    return points


def grid_points(grid):
    return {(s, c) for s in grid.slews for c in grid.loads}


def lattices(points):
    """Points as lattices of rows: slews that share one set of loads."""
    rows = {}
    for slew, load in points:
        rows.setdefault(slew, set()).add(load)
    by_loads = {}
    for slew, loads in rows.items():
        by_loads.setdefault(tuple(sorted(loads)), []).append(slew)
    return sorted((tuple(sorted(slews)), loads) for loads, slews in by_loads.items())


# ----------------------------------------------------------------------
# Judging a round
# ----------------------------------------------------------------------

def judge(grid, samples, tables, bound):
    """Every sample of every table, judged against bilinear lookup on the grid.

    tables maps a table key to its simulated values by (slew, load); each
    must hold every grid point and every sample.
    """
    if not tables:
        raise RefineError(f"{grid.cell}/{grid.arc}: no simulated table")
    judged = []
    for key, values in sorted(tables.items()):
        missing = [p for p in list(grid_points(grid)) + list(samples) if p not in values]
        if missing:
            raise RefineError(f"{grid.cell}/{grid.arc} {key}: {len(missing)} points not simulated, "
                              f"first {missing[0]}")
        rows = [[values[(s, c)] for c in grid.loads] for s in grid.slews]
        for (slew, load), interval in samples.items():
            value = bilinear(grid.slews, grid.loads, rows, slew, load).value
            simulated = values[(slew, load)]
            judged.append(Sample(key, slew, load, interval, value, simulated, bound.share(value, simulated)))
    return judged


def insertions(grid, misses):
    """Per missing interval its worst sample, largest first, while the point limit allows.

    Returns the slews and loads to insert and the count refused by the limit.
    """
    worst = {}
    for sample in misses:
        if sample.interval not in worst or sample.share > worst[sample.interval].share:
            worst[sample.interval] = sample
    add = {"slew": [], "load": []}
    refused = 0
    for sample in sorted(worst.values(), key=lambda s: (-s.share, s.interval)):
        name = sample.interval[0]
        grown = {axis: len(grid.axis(axis)) + len(add[axis]) + (axis == name) for axis in AXES}
        if grown["slew"] * grown["load"] <= grid.limit:
            add[name].append(sample.slew if name == "slew" else sample.load)
        else:
            refused += 1
    return sorted(add["slew"]), sorted(add["load"]), refused


def split(axis, inserted):
    """Intervals of the grown axis beside each inserted point."""
    grown = tuple(sorted(set(axis) | set(inserted)))
    touched = set()
    for value in inserted:
        index = grown.index(value)
        touched |= {(grown[index - 1], value), (value, grown[index + 1])}
    return grown, touched


def advance(grid, judged, number, rounds):
    """Grow one arc's grid after its sampled round, or close it."""
    grid.misses = [s for s in judged if s.share > 1]
    grid.worst.append(max((s.share for s in judged), default=0.0))
    if not grid.misses:
        grid.status = MET
        return
    if number >= rounds:
        # points inserted now would never be sampled, so the grid stays as judged
        grid.status = ROUND_LIMIT
        return
    add_slews, add_loads, refused = insertions(grid, grid.misses)
    grid.dropped = refused
    if not add_slews and not add_loads:
        grid.status = POINT_LIMIT
        return
    grid.slews, grid.touched["slew"] = split(grid.slews, add_slews)
    grid.loads, grid.touched["load"] = split(grid.loads, add_loads)
    grid.new = {"slew": set(add_slews), "load": set(add_loads)}
    grid.added.append((add_slews, add_loads))


def refine_grids(grids, simulate, rounds, bound):
    """Rounds of sampling and insertion until every arc is met or at a limit.

    simulate(number, requests) takes {(cell, arc): points} and returns
    {(cell, arc): {table key: {(slew, load): value}}}.
    """
    for number in range(1, rounds + 1):
        active = [o for o in grids if o.status == OPEN]
        if not active:
            break
        samples = {o.key: sample_points(o) for o in active}
        requests = {o.key: grid_points(o) | set(samples[o.key]) for o in active}
        values = simulate(number, requests)
        for grid in active:
            if grid.key not in values:
                raise RefineError(f"{grid.cell}/{grid.arc}: round {number} returned no tables")
            judged = judge(grid, samples[grid.key], values[grid.key], bound)
            advance(grid, judged, number, rounds)
    return grids


# ----------------------------------------------------------------------
# Misses at a limit
# ----------------------------------------------------------------------

@dataclass
class Verdict:
    """What a limit leaves: figures for the pending list and arcs left out."""
    pending:  list = field(default_factory=list)   # (grid, worst sample within the whole bound)
    left_out: list = field(default_factory=list)   # (grid, arc key, corner, worst sample beyond it)


def verdict(grids, whole):
    found = Verdict()
    for grid in grids:
        if grid.status not in LIMITS or not grid.misses:
            continue
        beyond = [s for s in grid.misses if whole.share(s.table_value, s.simulated) > 1]
        by_arc = {}
        for sample in beyond:
            arc, _, _, corner = sample.table
            if (arc, corner) not in by_arc or sample.share > by_arc[(arc, corner)].share:
                by_arc[(arc, corner)] = sample

        # an arc left out at a corner has no miss left to stand pending there
        within = [s for s in grid.misses if s not in beyond and (s.table[0], s.table[3]) not in by_arc]
        if within:
            found.pending.append((grid, max(within, key=lambda s: s.share)))
        found.left_out += [(grid, arc, corner, sample) for (arc, corner), sample in sorted(by_arc.items())]
    return found


def figure(sample):
    return f"{sample.error_pct:+.2f} % ({sample.error_ps:+.2f} ps)"


# ----------------------------------------------------------------------
# Committed grids
# ----------------------------------------------------------------------

GRID_MARKER = "# Grids written by plinth refine"


def grid_section(grids, run, found, kept=(), rates=None, kept_rates=None):
    """Committed grids; rates of this run, or kept_rates as text where it refined only some arcs."""
    lines = [GRID_MARKER + ". Each grid names its run; rerun it to change them.", ""]
    if rates:
        width = max(len(corner) for corner in rates)
        lines += [f"# CPU seconds per transient of run {run} on the cells of the CI set", "[rates]"]
        lines += [f"{corner:{width}s} = {rate:.4f}" for corner, rate in sorted(rates.items())] + [""]
    elif kept_rates:
        lines += [kept_rates, ""]
    for block in kept:
        lines += [block, ""]
    for grid in sorted(grids, key=lambda o: o.key):
        lines += ["[[grid]]",
                  f'cell   = "{grid.cell}"',
                  f'arc    = "{grid.arc}"',
                  "slews  = [" + ", ".join(f"{x:.6g}" for x in grid.slews) + "]",
                  "loads  = [" + ", ".join(f"{x:.6g}" for x in grid.loads) + "]",
                  f'status = "{grid.status}"',
                  f"worst  = {grid.worst[-1] if grid.worst else 0.0:.3f}",
                  f'run    = "{run}"']
        mine = [(corner, sample) for o, arc, corner, sample in found.left_out if o is grid]
        if mine:
            entries = [f'{{ corner = "{corner}", error = "{figure(sample)}" }}' for corner, sample in mine]
            lines.append("left_out = [" + ", ".join(entries) + "]")
        lines.append("")
    return "\n".join(lines)


def grid_blocks(text):
    """The committed [[grid]] entries as text, by cell and arc."""
    blocks = {}
    for block in text.split("[[grid]]")[1:]:
        body = "[[grid]]" + block.split("\n\n")[0].rstrip("\n")
        entry = tomllib.loads(body)["grid"][0]
        blocks[(entry["cell"], entry["arc"])] = body
    return blocks


def rates_block(section):
    """The committed [rates] table with its comment, as text, or None."""
    lines = section.split("\n")
    if "[rates]" not in lines:
        return None
    start = lines.index("[rates]")
    if start > 0 and lines[start - 1].startswith("#"):
        start -= 1
    end = start
    while end < len(lines) and lines[end].strip():
        end += 1
    return "\n".join(lines[start:end])


def store_grids(path, grids, run, found, rates=None):
    """Write the refined grids; grids of arcs this run did not refine stay as they were.

    Without rates of its own, the run keeps the committed rates.
    """
    text = path.read_text()
    head, marker, section = text.partition(GRID_MARKER)
    refined = {o.key for o in grids}
    kept = [body for key, body in sorted(grid_blocks(section).items()) if key not in refined]
    path.write_text(head.rstrip("\n") + "\n\n" + grid_section(grids, run, found, kept, rates,
                                                               rates_block(section)))


# ----------------------------------------------------------------------
# Simulation of a round
# ----------------------------------------------------------------------

def table_values(plan, points, corner, into):
    """Every delay and transition table of a measured lattice plan, by point."""
    from .tables import assemble
    tables = assemble(plan, points)
    failed = [key for key in tables.left_out if key != "capacitance"]
    if failed:
        raise RefineError(f"{plan.cell} at {corner}: arcs {', '.join(failed)} failed")
    for group in tables.groups:
        arc = arc_key(group.timing.related_pin, group.output, group.timing.timing_type)
        for name, rows in group.tables.items():
            values = into.setdefault((arc, group.timing.when or "default", name, corner), {})
            for i, slew in enumerate(group.slews):
                for j, load in enumerate(group.loads):
                    values[(slew, load)] = rows[i][j]


def simulator(plans, corners, shares, run, workers, release):
    """A simulate callback that runs each round's lattices in one pool; corners holds each arc's corners."""
    from .. import kit
    from ..run import run_jobs
    from ..folders import RUNS
    from .jobs import cell_points, pin_jobs

    def simulate(number, requests):
        jobs, parts = [], []
        for (cell, arc), points in sorted(requests.items()):
            ports, _ = kit.subckt(cell)
            for index, (slews, loads) in enumerate(lattices(points)):
                tag = f"{cell}/{arc}/lattice-{index}"
                wide = copy.deepcopy(plans[cell])
                wide.pins = [p for p in wide.pins if p.key() == arc]
                for pin_plan in wide.pins:
                    pin_plan.slews, pin_plan.loads = slews, loads
                parts.append(((cell, arc), tag, wide))
                for corner in corners[(cell, arc)]:
                    for pin_plan in wide.pins:
                        for job in pin_jobs(cell, ports, pin_plan, corner, shares, run, release=release):
                            job.name = f"{tag}/{job.name}"
                            jobs.append(job)
        jobs.sort(key=lambda j: -len(j.points))
        print(f"round {number}: {len(requests)} arcs, {len(jobs)} jobs, "
              f"{sum(len(j.points) for j in jobs)} points", flush=True)
        results = run_jobs(jobs, RUNS / run / f"round-{number}", workers=workers)
        failed = [r for r in results if not r.ok]
        if failed:
            raise RefineError("; ".join(f"{r.name}: {r.failures[0]}" for r in failed[:5]))

        values = {key: {} for key in requests}
        for key, tag, wide in parts:
            mine = [replace(r, name=r.name[len(tag) + 1:]) for r in results if r.name.startswith(tag + "/")]
            for corner in corners[key]:
                table_values(wide, cell_points(wide, corner, mine, run), corner.name, values[key])
        return values

    return simulate


# ----------------------------------------------------------------------
# Refinement run
# ----------------------------------------------------------------------

def refine(set_name="full", corner_names=None, rounds=None, workers=None, cell_names=None, arc_names=None):
    from ..folders import RUNS, run_name
    from .jobs import input_edge

    setting = setting_up(set_name, corner_names, rounds, cell_names, arc_names)
    run = run_name("refine")
    print(f"plinth refine: run {run}, corners {', '.join(c.name for c in setting['corners'])}, "
          f"at most {setting['rounds']} rounds", flush=True)
    if setting["disable_corners"] != setting["corners"]:
        print(f"plinth refine: disable arcs at {len(setting['disable_corners'])} corners", flush=True)

    grids = setting["grids"]
    simulate = simulator(setting["plans"], setting["arc_corners"], input_edge(setting["base"]), run, workers,
                         setting["library"].release)
    refine_grids(list(grids.values()), simulate, setting["rounds"], setting["bound"])

    folder = RUNS / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "grids.json").write_text(json.dumps([
        {"cell": o.cell, "arc": o.arc, "status": o.status, "slews": o.slews, "loads": o.loads,
         "worst": o.worst, "added": o.added, "dropped": o.dropped,
         "misses": [dict(vars(s), error_pct=s.error_pct, error_ps=s.error_ps) for s in o.misses]}
        for o in grids.values()], indent=0) + "\n")
    return conclude(setting, run, folder)


def refine_again(run, set_name="full", corner_names=None, rounds=None, cell_names=None, arc_names=None):
    """Verdict, grids and report again from a finished run's stored grids, with no simulation."""
    from ..folders import RUNS

    setting = setting_up(set_name, corner_names, rounds, cell_names, arc_names)
    folder = RUNS / run
    for grid in load_grids(folder / "grids.json", setting["grids"]):
        setting["grids"][grid.key] = grid
    return dict(conclude(setting, run, folder), again=True)


def setting_up(set_name, corner_names, rounds, cell_names, arc_names=None):
    from .. import config, kit
    from ..liberty.reader import read_template
    from ..sheet import plan
    from .plan import DISABLE

    library  = config.load()
    settings = library.refine
    ci_cells = set(library.set("ci")["cells"])
    base = read_template(kit.shipped_liberty(library.template))

    # refinement starts from the shipped vectors, never from committed grids
    plans, not_built = plan(library, cell_names or library.set(set_name)["cells"], base, grids={})
    if arc_names:
        unknown = set(arc_names) - {p.key() for cell_plan in plans.values() for p in cell_plan.pins}
        if unknown:
            raise RefineError(f"no arc {', '.join(sorted(unknown))} in the cells refined")
    # A disable arc's release bends at a slew that moves with the corner, so
    # its grid is judged at every corner of the set, which costs one
    # transient a slew and side state.
    corners = [library.corner(c) for c in (corner_names or settings["corners"])]
    every = settings.get("disable_every_corner", False) and not corner_names
    disable_corners = [library.corner(c) for c in library.set(set_name)["corners"]] if every else corners

    grids, arc_corners = {}, {}
    for cell, cell_plan in plans.items():
        if arc_names:
            cell_plan.pins = [p for p in cell_plan.pins if p.key() in arc_names]
        for pin_plan in cell_plan.pins:
            limit = point_limit(settings, pin_plan.kind, cell in ci_cells)
            grids[(cell, pin_plan.key())] = ArcGrid(cell, pin_plan.key(), pin_plan.slews, pin_plan.loads, limit)
            arc_corners[(cell, pin_plan.key())] = disable_corners if pin_plan.kind == DISABLE else corners
    return dict(library=library, ci_cells=ci_cells, base=base, plans=plans, not_built=not_built,
                partial=bool(arc_names),
                grids=grids, shipped={key: (o.slews, o.loads) for key, o in grids.items()},
                corners=corners, disable_corners=disable_corners, arc_corners=arc_corners,
                rounds=rounds or settings["rounds"],
                bound=Bound(settings["bound_pct"], settings["bound_ps"]),
                whole=Bound(settings["whole_pct"], settings["whole_ps"]))


def point_limit(settings, kind, ci_cell):
    """Table points an arc may reach: a three-state enable arc has its own limit."""
    from .plan import ENABLE
    if kind == ENABLE:
        return settings["points_enable"]
    return settings["points_ci"] if ci_cell else settings["points"]


def load_grids(path, expected):
    """Arcs of a finished run, one for each arc the setting expects."""
    if not path.is_file():
        raise RefineError(f"{path}: no grids of a finished run")
    try:
        entries = json.loads(path.read_text())
        loaded = []
        for entry in entries:
            key = (entry["cell"], entry["arc"])
            if key not in expected:
                raise RefineError(f"{path}: {key[0]} {key[1]} is not an arc of this set")
            misses = [Sample(table=tuple(m["table"]), slew=m["slew"], load=m["load"],
                             interval=tuple(m["interval"]), table_value=m["table_value"],
                             simulated=m["simulated"], share=m["share"]) for m in entry["misses"]]
            loaded.append(ArcGrid(key[0], key[1], entry["slews"], entry["loads"], expected[key].limit,
                                 status=entry["status"], worst=entry["worst"], added=entry["added"],
                                 misses=misses, dropped=entry["dropped"]))
    except (KeyError, TypeError, ValueError) as error:
        raise RefineError(f"{path}: garbled grids ({error!r})")
    missing = set(expected) - {o.key for o in loaded}
    if missing:
        raise RefineError(f"{path}: no entry for {', '.join(' '.join(k) for k in sorted(missing))}")
    return loaded


def conclude(setting, run, folder):
    from .. import config
    from ..run import rates as run_rates

    grids, corners = setting["grids"], setting["corners"]
    found = verdict(grids.values(), setting["whole"])
    named = {c.name for c in corners} | {c.name for c in setting["disable_corners"]}
    measured = run_rates(sorted(folder.glob("round-*/run.log")), named, setting["ci_cells"])
    # rates are those of the refinement corners, where every arc ran
    rates = {corner.name: measured[corner.name]["cpu_s"] / measured[corner.name]["transients"]
             for corner in corners if measured.get(corner.name, {}).get("transients")}
    # a run of some arcs only keeps the committed rates of the whole plan
    store_grids(config.SHEET, grids.values(), run, found, None if setting["partial"] else rates)
    return dict(run=run, corners=corners, disable_corners=setting["disable_corners"], shipped=setting["shipped"],
                grids=list(grids.values()), found=found, not_built=setting["not_built"], bound=setting["bound"],
                whole=setting["whole"], rounds=setting["rounds"])


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def disable_sentence(result):
    every = result.get("disable_corners", result["corners"])
    if every == result["corners"]:
        return ""
    return (f"A three-state disable arc was judged at every corner of the set, the {len(every)} corners "
            f"{', '.join(c.name for c in every)}. ")


def report(path, result):
    run, bound, whole = result["run"], result["bound"], result["whole"]
    grids, found, shipped = result["grids"], result["found"], result["shipped"]
    most = max((len(o.worst) for o in grids), default=0)
    lines = [
        "# Grid refinement",
        "",
        f"Generated by `plinth refine` in run {run}. Do not edit; run it again."
        + (f" This verdict was drawn again from that run's stored grids by `plinth refine --again {run}`, "
           "with no new simulation." if result.get("again") else ""),
        "",
        "## 1. Method",
        "",
        f"The run started from the shipped vectors at {', '.join(c.name for c in result['corners'])}. "
        + disable_sentence(result) +
        "Every arc (related pin, output and timing type) has its own grid, which its `when` arcs share. "
        "Each round simulated the grid and, in every interval touched by the round before (every interval "
        "in round 1), the midpoint and both quarter points along each axis, the last interval included. A "
        "line inserted in the round before was sampled in all its intervals. In each interval where bilinear "
        f"lookup on the grid missed a sampled delay or transition by more than {bound.pct} % or {bound.ps} ps, "
        "whichever is larger, the sampled point with the largest miss was inserted. Shipped points were kept.",
        "",
        f"The limits are {result['rounds']} rounds and a count of table points per arc, given for each arc in "
        "the table below. A round at the "
        "round limit inserts nothing, so every committed grid is the one its last round judged. At the point "
        "limit the largest misses are inserted while they fit.",
        "",
        "## 2. Grids",
        "",
        "The table below gives each arc's grid before and after, its point count and limit, and the worst "
        "lookup error of each round as a share of the quarter bound (above 1 is a miss).",
        "",
        "| Cell | Arc | Shipped | Refined | Points | Limit | Status | "
        + " | ".join(f"Round {n}" for n in range(1, most + 1)) + " |",
        "|------|-----|---------|---------|--------|-------|--------|" + "|".join("-" * 9 for _ in range(most)) + "|",
    ]
    for grid in sorted(grids, key=lambda o: o.key):
        before = shipped[grid.key]
        worst = [f"{w:.2f}" for w in grid.worst] + [""] * (most - len(grid.worst))
        lines.append(f"| {grid.cell} | {grid.arc} | {len(before[0])}x{len(before[1])} | "
                     f"{len(grid.slews)}x{len(grid.loads)} | {grid.size} | {grid.limit} | "
                     f"{grid.status} | " + " | ".join(worst) + " |")

    stopped = [o for o in grids if o.status in LIMITS]
    lines += ["", "## 3. Arcs at a limit", ""]
    if not stopped:
        lines.append("Every arc met the quarter bound within the limits.")
    else:
        lines += ["The arcs below still missed the quarter bound when a limit stopped them. The figure is "
                  "the worst miss of the last round, which judged the committed grid.", "",
                  "| Cell | Arc | Status | Tables missing | Worst share | Its error | Where |",
                  "|------|-----|--------|----------------|-------------|-----------|-------|"]
        for grid in sorted(stopped, key=lambda o: o.key):
            worst = max(grid.misses, key=lambda s: s.share)
            tables = len({s.table for s in grid.misses})
            lines.append(f"| {grid.cell} | {grid.arc} | {grid.status} | {tables} | {worst.share:.2f} | "
                         f"{figure(worst)} | {worst.describe()} |")

    lines += ["", "## 4. What the misses leave", ""]
    if not found.pending and not found.left_out:
        lines.append("No miss stands on the pending list and no arc is left out.")
    if found.pending:
        lines += [f"The misses below lie within the whole bound ({whole.pct} % or {whole.ps} ps). They stand "
                  "on signoff/pending under plinth:grid-budget.", ""]
        lines += [f"- {o.cell} {o.arc}: {figure(s)} at {s.describe()}" for o, s in found.pending]
    if found.left_out:
        lines += ["", f"The arcs below miss beyond the whole bound ({whole.pct} % or {whole.ps} ps), so the "
                  "library leaves them out at that corner. An arc that is not a disable arc takes its whole cell out "
                  "there, because an input without arcs would let STA drop its paths.", ""]
        lines += [f"- {o.cell} {arc} at {corner}: {figure(s)} at {s.describe()}"
                  for o, arc, corner, s in found.left_out]
    if result["not_built"]:
        lines += ["", "## 5. Cells not refined", "",
                  "The cells below were not refined, because their arcs are not characterised yet.", ""]
        lines += [f"- {cell}: {reason}" for cell, reason in result["not_built"].items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
