# ----------------------------------------------------------------------
# charlib.py
# CharLib beside plinth, point by point
# ----------------------------------------------------------------------

import json
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import config, kit
from ..characterise.edge import STRAIGHT
from ..folders import BUILD, liberty_path, shown
from ..liberty.function import Expression, ExpressionError
from ..liberty.reader import parse_file, text, written_arcs
from ..products.compare import read_library
from ..products.corner_check import delay_share

CORNER   = "typ_1p20V_25C"
PACKAGES = ("charlib==1.0.0", "PySpice==1.5")
FOLDER   = BUILD / "charlib"
ADAPTER  = Path(__file__).with_name("charlib_adapter.py")
REPORT   = config.ROOT / "reports" / "charlib.md"

# CharLib ramps rail to rail over one index value, so its 20 to 80 % time
# is this share of the index. It gets the kit's slews divided by it.
RAMP      = 0.6
TIME      = {"1ns": 1000.0, "1ps": 1.0}                    # ps per unit
LOAD      = {"1pf": 1.0, "1ff": 1e-3, "1,pf": 1.0, "1,ff": 1e-3}   # pF per unit
THREE_STATE = "CharLib 1.0.0 has no three-state support, so the cell's arcs are not compared"


class CharlibError(Exception):
    pass


# ----------------------------------------------------------------------
# CharLib's environment and configuration
# ----------------------------------------------------------------------

def environment(folder=FOLDER):
    """CharLib's own virtual environment under build/, made on first use."""
    python = folder / "venv" / "bin" / "python"
    if not python.is_file():
        for command in ([sys.executable, "-m", "venv", str(folder / "venv")],
                        [str(python), "-m", "pip", "install", "--quiet", *PACKAGES]):
            done = subprocess.run(command, capture_output=True, text=True)
            if done.returncode != 0:
                raise CharlibError(f"{' '.join(command[:4])} failed: {done.stderr.strip()[-300:]}")
    return python


def charlib_function(function):
    """A Liberty function in CharLib's operators."""
    return function.replace("*", "&").replace("+", "|").replace(" ", "")


def shipped_axes(cell_template):
    """The shipped slews and loads of a cell's delay tables, which must be one grid."""
    found = set()
    for pin in cell_template.outputs():
        for timing in pin.timing:
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = timing.tables[name]
                found.add((tuple(table.index_1), tuple(table.index_2)))
    if len(found) != 1:
        raise CharlibError(f"{cell_template.name}: its delay tables lie on {len(found)} grids, not one")
    return found.pop()


def cells_of(template, names):
    """Cells CharLib can run, and those it cannot with the reason."""
    kept, not_compared = [], {}
    for name in names:
        cell = template.cell(name)
        if any(pin.three_state for pin in cell.pins):
            not_compared[name] = THREE_STATE
        else:
            kept.append(cell)
    return kept, not_compared


def configuration(cell, corner, netlist, models):
    """CharLib's YAML of one cell at one corner."""
    slews, loads = shipped_axes(cell)
    outputs = cell.outputs()

    def vector(values):
        return "[" + ", ".join(f"{value:.6g}" for value in values) + "]"

    return "\n".join([
        f"# CharLib configuration of {cell.name} at {corner.name}, written by plinth charlib",
        "settings:",
        f"  lib_name: sg13g2_stdcell_{corner.name}",
        "  simulator: ngspice-shared",
        "  results_dir: results",
        "  nom_process: 1",
        f"  nom_voltage: {corner.vdd:g}",
        f"  nom_temperature: {corner.temp:g}",
        f"  temperature: {corner.temp:g}",
        "  units:",
        "    time: ns",
        "    voltage: V",
        "    current: uA",
        "    pulling_resistance: kohm",
        "    capacitive_load: pF",
        "    leakage_power: pW",
        "    energy: fJ",
        "  logic_thresholds:",
        "    low: 0.2",
        "    high: 0.8",
        "    low_to_high: 0.5",
        "    high_to_low: 0.5",
        "  named_nodes:",
        "    vdd:",
        "      name: VDD",
        f"      voltage: {corner.vdd:g}",
        "    vss:",
        "      name: VSS",
        "      voltage: 0",
        "  cell_defaults:",
        "    models:",
        f"      - {models} {corner.models}",
        f"    netlist: {netlist}",
        f"    slews: {vector(slew / RAMP for slew in slews)}",
        f"    loads: {vector(loads)}",
        "    plots: none",
        "cells:",
        f"  {cell.name}:",
        f"    inputs: [{', '.join(cell.inputs())}]",
        f"    outputs: [{', '.join(pin.name for pin in outputs)}]",
        "    functions: " + ", ".join(f"{pin.name}={charlib_function(pin.function)}" for pin in outputs),
        ""])


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass
class CellRun:
    cell:     str
    folder:   Path
    liberty:  Path | None
    cpu_s:    float | None
    analyses: dict = field(default_factory=dict)
    kept:     list = field(default_factory=list)
    error:    str | None = None


def run_cell(python, cell, corner, folder):
    """One CharLib process on one cell, one ngspice thread."""
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    (folder / "charlib.yml").write_text(configuration(cell, corner, kit.netlist(), models))
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    # CharLib orders a function's operands through a set, so the hash seed is fixed
    environment_of_run = dict(kit.environment(), PYTHONHASHSEED="0")
    with open(folder / "run.log", "w") as log:
        # -P keeps the adapter's own folder off the path, where this module would shadow CharLib
        done = subprocess.run([str(python), "-P", str(ADAPTER), "run", "."], cwd=folder, env=environment_of_run,
                              stdout=log, stderr=subprocess.STDOUT)
    (folder / "status").write_text(f"{done.returncode}\n")
    return collect(cell.name, corner, folder)


def collect(name, corner, folder):
    """What a CharLib process left in its folder; a missing status or Liberty is a failure."""
    status_path, record_path = folder / "status", folder / "charlib-run.json"
    status = int(status_path.read_text()) if status_path.is_file() else None
    record = json.loads(record_path.read_text()) if record_path.is_file() else {}
    liberty = folder / "results" / f"sg13g2_stdcell_{corner.name}.lib"
    error = None
    if status != 0 or not liberty.is_file() or "cpu_s" not in record:
        log = (folder / "run.log").read_text().strip().splitlines() if (folder / "run.log").is_file() else []
        trials = [line for line in log if line.startswith("Running ")]
        error = (f"CharLib ended with status {status} and \"{log[-1] if log else 'no output'}\""
                 + (f" in its trial \"{trials[-1]}\"" if trials else ""))
    return CellRun(cell=name, folder=folder, liberty=liberty if not error else None,
                   cpu_s=record.get("cpu_s"), analyses=record.get("analyses", {}), kept=record.get("kept", []),
                   error=error)


def run_cells(python, cells, corner, folder, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda cell: run_cell(python, cell, corner, folder / cell.name), cells))


# ----------------------------------------------------------------------
# CharLib's Liberty
# ----------------------------------------------------------------------

def unit(value, known, what, path):
    found = "".join(text(value).replace('"', "").split()).lower() if value is not None else None
    if found not in known:
        raise CharlibError(f"{path}: {what} {found!r} is not one this comparison reads")
    return known[found]


def read_charlib(path):
    """A CharLib Liberty file: cell (lower case) -> arc key -> table -> (slews ns, loads pF, rows ns)."""
    path = Path(path)
    if not path.is_file():
        raise CharlibError(f"{path}: no CharLib Liberty")
    library = parse_file(path, CharlibError)
    if library.group_name != "library":
        raise CharlibError(f"{path}: the top group is not a library")
    per_ns = unit(library.get("time_unit"), TIME, "time_unit", path) / 1000.0
    per_pf = unit(library.get("capacitive_load_unit"), LOAD, "capacitive_load_unit", path)
    found = {}
    for cell, arcs in written_arcs(library, path, CharlibError).items():
        tables = {}
        for key, named in arcs.items():
            tables[key] = {name: (tuple(s * per_ns for s in slews), tuple(l * per_pf for l in loads),
                                  [[v * per_ns for v in row] for row in rows])
                           for name, (slews, loads, rows) in named.items()}
        found[cell.lower()] = tables
    if not found or not any(found.values()):
        raise CharlibError(f"{path}: no cell with a timing table")
    return found


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@dataclass
class Point:
    cell:    str
    arc:     str            # the project's arc it is set beside
    table:   str
    slew:    float          # ns, 20 to 80 %, CharLib's index times RAMP
    load:    float          # pF
    charlib: float          # ns
    plinth:  float          # ns

    @property
    def difference_ps(self):
        return (self.charlib - self.plinth) * 1000.0

    @property
    def error_pct(self):
        return (self.charlib - self.plinth) / abs(self.plinth) * 100 if self.plinth else None

    @property
    def share(self):
        return delay_share(self.charlib, self.plinth)

    def order(self):
        return (self.cell, self.arc, self.table, self.slew, self.load)

    def where(self):
        return f"{self.cell} {self.arc} {self.table} at {self.slew:g} ns and {self.load:g} pF"


def worst(points):
    """The point of largest share of the bound; a tie goes to the first in cell, arc and point order."""
    found = None
    for point in points:
        if found is None or point.share > found.share or (point.share == found.share
                                                          and point.order() < found.order()):
            found = point
    return found


def position(axis, value):
    for k, point in enumerate(axis):
        if abs(point - value) <= 1e-6 * max(abs(point), abs(value)):
            return k
    return None


def state_when(arcs, related, output, stable):
    """The project's when arc of a state CharLib kept, by evaluating each when on the stable pins."""
    values = {pin: int(state) for pin, state in stable.items() if state in ("0", "1")}
    found = []
    for key in arcs:
        if key[0] == related and key[1] == output and key[3]:
            try:
                if Expression(key[3])(values):
                    found.append(key)
            except ExpressionError:
                continue
    return found


def arc_words(key):
    related, output, timing_type, when = key
    return f"{related} to {output}" + (f" when {when}" if when else "")


@dataclass
class Comparison:
    points:        list = field(default_factory=list)
    states:        list = field(default_factory=list)     # (cell, related, output, edge, stable, when arc)
    only_charlib:  list = field(default_factory=list)
    only_plinth:   list = field(default_factory=list)
    not_compared:  dict = field(default_factory=dict)

    @property
    def disagreements(self):
        return sorted((p for p in self.points if p.share > 1), key=Point.order)

    def cause(self, point):
        """The known cause of a disagreement on a default arc, or None."""
        if " when " in point.arc:
            return None
        kept = [p for p in self.points if p.cell == point.cell and p.table == point.table
                and p.arc.startswith(point.arc + " when ") and p.slew == point.slew and p.load == point.load]
        if kept and all(p.share <= 1 for p in kept):
            return (f"CharLib holds one state for every point, the one of largest mean delay, and agrees with the "
                    f"project's arc {kept[0].arc} of that state here. The project's default arc holds the "
                    "slowest state at each point, which here is another state.")
        return None


def edge_of(table):
    return "rise" if table in ("cell_rise", "rise_transition") else "fall"


def compare(charlib, project, kept, not_compared=None):
    """Every CharLib entry beside the project's default arc and the when arc of CharLib's kept state."""
    result = Comparison(not_compared=dict(not_compared or {}))
    for cell, arcs in sorted(charlib.items()):
        mine = project.arcs.get(cell)
        if mine is None:
            result.only_charlib.append(f"{cell}, the whole cell")
            continue
        used = set()
        for key, tables in sorted(arcs.items()):
            related, output = key[0], key[1]
            default = (related, output, "combinational", "")
            if default not in mine:
                result.only_charlib.append(f"{cell} {arc_words(key)}")
                continue
            used.add(default)
            for table, (slews, loads, rows) in sorted(tables.items()):
                states = [k for k in kept if k["cell"] == cell and k["related"] == related
                          and k["output"] == output and k["edge"] == edge_of(table)]
                targets = [default]
                for state in states[:1]:
                    whens = state_when(mine, related, output, state["stable"])
                    entry = (cell, related, output, edge_of(table), state["stable"], whens[0] if whens else None)
                    if entry not in result.states:
                        result.states.append(entry)
                    targets += whens[:1]
                for target in targets:
                    used.add(target)
                    if table not in mine[target]:
                        result.only_charlib.append(f"{cell} {arc_words(target)} {table}")
                        continue
                    index_1, index_2, values = mine[target][table]
                    for i, slew in enumerate(slews):
                        k = position(index_1, slew * RAMP)
                        if k is None:
                            raise CharlibError(f"{cell} {arc_words(key)} {table}: CharLib's slew {slew:g} ns, "
                                               f"{slew * RAMP:g} ns from 20 to 80 %, is not on the project's "
                                               "grid; its axes may be swapped")
                        for j, load in enumerate(loads):
                            m = position(index_2, load)
                            if m is None:
                                raise CharlibError(f"{cell} {arc_words(key)} {table}: CharLib's load {load:g} pF "
                                                   "is not on the project's grid; its axes may be swapped")
                            result.points.append(Point(cell, arc_words(target), table, slew * RAMP, load,
                                                       rows[i][j], values[k][m]))
        for key in sorted(mine):
            if key not in used:
                result.only_plinth.append(f"{cell} {arc_words(key)}")
    for cell in sorted(project.arcs):
        if cell not in charlib and cell not in result.not_compared:
            result.only_plinth.append(f"{cell}, the whole cell")
    return result


def cell_rows(result):
    """Median and worst difference per cell, arc and table."""
    groups = {}
    for point in result.points:
        groups.setdefault((point.cell, point.arc, point.table), []).append(point)
    rows = []
    for (cell, arc, table), points in sorted(groups.items()):
        percents = [abs(p.error_pct) for p in points if p.error_pct is not None]
        top = worst(points)
        rows.append({"cell": cell, "arc": arc, "table": table, "entries": len(points),
                     "median_pct": statistics.median(percents) if percents else None,
                     "worst": top, "over": sum(1 for p in points if p.share > 1)})
    return rows


# ----------------------------------------------------------------------
# Cost per table point
# ----------------------------------------------------------------------

def charlib_points(tables):
    """Table points of a cell in CharLib's Liberty: slews times loads for each arc."""
    count = 0
    for arcs in tables.values():
        slews, loads, _ = next(iter(arcs.values()))
        count += len(slews) * len(loads)
    return count


def plinth_points(plan):
    """Table points of a cell's plan: slews times loads for each related pin's arcs."""
    return sum(len(pin.slews) * len(pin.loads) for pin in plan.pins)


def cost_rows(runs, charlib, plans, summary):
    corner = summary["corners"][CORNER]
    rows = []
    for run in runs:
        if run.error or run.cell not in charlib:
            continue
        points = charlib_points(charlib[run.cell])
        mine = plinth_points(plans[run.cell])
        rows.append({"cell": run.cell,
                     "charlib": {"cpu_s": run.cpu_s, "transients": run.analyses.get("transient", 0),
                                 "points": points, "per_point": run.cpu_s / points},
                     "plinth": {"cpu_s": corner["cpu_by_cell"][run.cell],
                                "transients": corner["transients_by_cell"][run.cell], "points": mine,
                                "per_point": corner["cpu_by_cell"][run.cell] / mine}})
    return rows


# ----------------------------------------------------------------------
# Whole study
# ----------------------------------------------------------------------

def study(workers=None, folder=FOLDER, set_name="full", again=None):
    """CharLib and this project at one corner, or again from a finished run's folder without simulating."""
    from ..characterise.plan import plan_cell
    from ..folders import run_name
    from ..liberty.reader import read_template
    from ..sheet import sheet

    library = config.load()
    corner = library.corner(CORNER)
    names = library.set(set_name)["cells"]
    template = read_template(kit.shipped_liberty(CORNER))
    cells, not_compared = cells_of(template, names)
    if again:
        run = again
        summary_path = folder / run / "plinth" / "run.json"
        if not summary_path.is_file():
            raise CharlibError(f"{shown(summary_path)}: no run summary of run {run}")
        summary = json.loads(summary_path.read_text())
        runs = [collect(cell.name, corner, folder / run / "charlib" / cell.name) for cell in cells]
    else:
        run = run_name("charlib")
        python = environment(folder)

        # this project's tables of the same cells, in the same run on the same machine
        # with CharLib's own straight ramp, so that both tools see the same input edge
        summary, failed = sheet(set_name, [CORNER], workers, out=folder / run / "plinth", shape=STRAIGHT)
        if failed:
            raise CharlibError("this project's characterisation failed; see its run summary")
        runs = run_cells(python, cells, corner, folder / run / "charlib", workers)
    project = read_library(liberty_path(corner, folder / run / "plinth"))

    charlib, kept = {}, []
    for found in runs:
        if found.error:
            not_compared[found.cell] = f"CharLib failed on it. {found.error}"
            continue
        charlib.update(read_charlib(found.liberty))
        kept += [dict(state, cell=found.cell) for state in found.kept]
    plans = {cell.name: plan_cell(template.cell(cell.name), library.grids) for cell in cells}
    result = compare(charlib, project, kept, not_compared)
    return {"run": run, "sheet_run": summary["run"], "runs": runs, "result": result,
            "costs": cost_rows(runs, charlib, plans, summary), "workers": summary["workers"],
            "project": shown(project.path)}


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def figure(value, form):
    return "" if value is None else format(value, form)


def report(found, path=REPORT):
    result = found["result"]
    lines = [
        "# CharLib beside plinth",
        "",
        f"Generated by `plinth charlib` in run {found['run']}, whose own characterisation of the same cells is "
        f"sheet run {found['sheet_run']}. The figures below are that run's.",
        "",
        "## 1. Method",
        "",
        f"CharLib 1.0.0 and PySpice 1.5 from PyPI ran in their own virtual environment at {CORNER}, one CharLib "
        "process and one ngspice thread a cell. PyPI serves no PySpice that CharLib 1.0.0 can use as it is, "
        "because PySpice 1.5 hands no `.meas` result back. A small adapter, plinth/studies/charlib_adapter.py, "
        "reads the results from ngspice's output, lets ngspice's notes on stderr pass as warnings, and records "
        "the state CharLib keeps for each arc. Nothing of CharLib's method is changed.",
        "",
        "CharLib drives each input with a straight ramp, and this project's own characterisation in the same run "
        "takes the same straight ramp in place of the library's input edge (README, section 4), so that both "
        "tools see one stimulus. CharLib's ramp runs rail to rail over one index value, so its 20 to 80 % time "
        "is 0.6 times the index, while the kit and this project take the index as the 20 to 80 % time. CharLib "
        "therefore got the kit's shipped slews divided by 0.6, and the comparison relabels its index_1 with the "
        "kit's values. "
        "Loads are the kit's shipped index_2. Each CharLib entry is set beside this project's table of the same "
        "cell, pin and edge at the same slew and load, which are points of the project's grid. CharLib writes "
        "one timing group per pin, from the state of largest mean delay, with no `when`. It is set beside the "
        "project's default arc and beside the `when` arc of the state CharLib kept. A difference is listed "
        "where it passes 5 % or 2 ps, whichever is larger.",
        "",
    ]
    for cell, reason in sorted(result.not_compared.items()):
        lines += [f"{cell} is not compared. {reason.rstrip('.')}.", ""]

    lines += ["## 2. States CharLib kept", "",
              "The table below gives, for each arc and output edge, the state CharLib kept and the `when` arc of "
              "the project that it was also set beside. None means that the project's library, which takes its "
              "`when` conditions from the shipped template, holds no `when` arc of that state, so the entries "
              "are set beside the default arc alone.", "",
              "| Cell | Arc | Output edge | Stable inputs | Project's `when` arc |",
              "|------|-----|-------------|---------------|----------------------|"]
    for cell, related, output, edge, stable, when in result.states:
        state = ", ".join(f"{pin}={value}" for pin, value in sorted(stable.items())) or "none"
        lines.append(f"| {cell} | {related} to {output} | {edge} | {state} | {when[3] if when else 'none'} |")

    lines += ["", "## 3. Agreement", "",
              "The table below gives, per cell, arc and table, the median of the absolute difference in per cent "
              "and the worst entry by its share of the bound.", "",
              "| Cell | Arc | Table | Entries | Median (%) | Worst (%) | Worst (ps) | Share of bound | Past the bound |",
              "|------|-----|-------|---------|------------|-----------|------------|----------------|----------------|"]
    for row in cell_rows(result):
        top = row["worst"]
        lines.append(f"| {row['cell']} | {row['arc']} | {row['table']} | {row['entries']} | "
                     f"{figure(row['median_pct'], '.2f')} | {figure(top.error_pct, '+.2f')} | "
                     f"{top.difference_ps:+.3f} | {top.share:.2f} | {row['over']} |")

    disagreements = result.disagreements
    lines += ["", "## 4. Disagreements", ""]
    if disagreements:
        causes = {id(point): result.cause(point) for point in disagreements}
        known = [text for text in causes.values() if text]
        lines += [f"{len(disagreements)} entries differ by more than 5 % or 2 ps. Each is given in the table below, "
                  "with its cause where one is known.", "",
                  "| Cell | Arc | Table | Slew (ns) | Load (pF) | CharLib (ns) | plinth (ns) | Difference (%) "
                  "| Difference (ps) | Cause |",
                  "|------|-----|-------|-----------|-----------|--------------|-------------|----------------"
                  "|-----------------|-------|"]
        for point in disagreements:
            cause = "state" if causes[id(point)] else "not known"
            lines.append(f"| {point.cell} | {point.arc} | {point.table} | {point.slew:g} | {point.load:g} | "
                         f"{point.charlib:.6f} | {point.plinth:.6f} | {figure(point.error_pct, '+.2f')} | "
                         f"{point.difference_ps:+.3f} | {cause} |")
        lines += ["", f"{len(known)} of the {len(disagreements)} have the cause marked state. "
                  + ("CharLib holds one state for every point of a pin's table, the one of largest mean delay, "
                     "and at each such point it agrees within the bound with the project's `when` arc of that "
                     "state. The project's default arc holds the slowest state at each point, as the "
                     "specification (section 4) asks, and there the slowest is another state." if known else "")]
    else:
        lines.append("No entry differs by more than 5 % or 2 ps.")
    for item in result.only_charlib:
        lines.append(f"Only CharLib's Liberty holds {item}.")
    for item in result.only_plinth:
        lines.append(f"Only this project's Liberty holds {item}, which CharLib does not write.")

    lines += ["", "## 5. Cost per table point", "",
              f"Both tools ran in run {found['run']} on the same machine with {found['workers']} workers. A table "
              "point is one slew and load of one related pin's arc. This project's points are those of its "
              "committed grids, with every sensitising state and both edges, and CharLib's those of the kit's "
              "grid. The table below gives each tool's CPU seconds and transients.", "",
              "| Cell | CharLib CPU (s) | CharLib transients | CharLib points | CharLib CPU per point (s) | plinth CPU (s) "
              "| plinth transients | plinth points | plinth CPU per point (s) | Ratio |",
              "|------|-----------------|--------------------|----------------|---------------------------|----------------"
              "|-------------------|---------------|--------------------------|-------|"]
    for row in found["costs"]:
        c, p = row["charlib"], row["plinth"]
        lines.append(f"| {row['cell']} | {c['cpu_s']:.1f} | {c['transients']} | {c['points']} | {c['per_point']:.3f} | "
                     f"{p['cpu_s']:.1f} | {p['transients']} | {p['points']} | {p['per_point']:.3f} | "
                     f"{c['per_point'] / p['per_point']:.1f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
