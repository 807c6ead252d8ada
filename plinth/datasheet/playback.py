# ----------------------------------------------------------------------
# playback.py
# Verilog models played back beside the cell netlists
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..characterise.decks import NETLIST, SETTLED, as_edge, environment
from ..characterise.jobs import input_edge
from ..characterise.measure import check_released
from ..characterise.refine import Bound
from ..liberty.function import Expression, ExpressionError
from ..run import SIMULATOR, Job, run_jobs
from .sides import SidesError, arc_winners, parse_winner, read_sides
from .verilog import (DISABLE, ENABLE, ENABLE_ORDER, LOAD_MATCH, SLEW, SLEW_MATCH, THREE_STATE_ORDER,
                      TWO_STATE_ORDER, VerilogError, condition, model_path, module_head, parse_specify, position,
                      shipped_load, three_state_order, written_tables)

BOUND = Bound(5.0, 2.0)         # the unseen-point bound: 5 % or 2 ps, whichever is larger

COMPILER   = "iverilog"
SIMULATION = "ivlng.so"         # d_cosim's Icarus library, in ngspice's code model folder
TOP        = "playback"

def simulation_library():
    """d_cosim's Icarus library beside the ngspice on PATH."""
    found = shutil.which(SIMULATOR)
    if found is None:
        raise PlaybackError(f"{SIMULATOR}: not found")
    path = Path(found).resolve().parent.parent / "lib" / "ngspice" / SIMULATION
    if not path.is_file():
        raise PlaybackError(f"{path}: not found, so d_cosim cannot run Icarus")
    return path


# ----------------------------------------------------------------------
# Bridges and time
# ----------------------------------------------------------------------
# The input bridge changes on the time point of the edge's 50 % corner and
# passes the edge on INPUT_DELAY later. d_cosim applies an input at the
# SPICE time point before it and hands an output back at the time point
# after it, so a mark puts time points just before the input event and
# just after the output event that Icarus is expected to make. The
# wrapper runs Icarus on 1 fs ticks, while the model keeps its own
# `timescale 1ns/1ps and rounds its delays to whole picoseconds.

TICK        = 1e-12             # s, the models' precision
INPUT_DELAY = 1e-12             # s, of the input bridge
COSIM_DELAY = 1e-9              # s, d_cosim's output delay
OUTPUT_RAMP = 10e-12            # s, the output bridges' ramp
MARK        = 1e-15             # s, time points this close to each event
NUDGE       = 1e-6              # V, input thresholds past 50 %

# The model's event must come at the delay Icarus takes, and the echo of
# the input at once.
EVENT_MATCH = 0.01e-12          # s
ECHO_MATCH  = 0.01e-12          # s

START  = 20e-12                 # s, least quiet time before the first edge
WINDOW = 3.0                    # times a path's largest delay and transition
FLOOR  = 0.3e-9                 # s, added to every window
STEP   = 1e-12                  # s, largest transient step

POINT = "pb"
QUANTITIES         = ("input", "cell", "echo", "model", "cell_end", "model_end")
ENABLE_QUANTITIES  = QUANTITIES + ("data_end",)
DISABLE_QUANTITIES = ("input", "cell", "echo", "model", "before", "after", "model_end")

# Failures of the co-simulation that ngspice only prints
COSIM_TROUBLE = ("cannot open", "unable to open", "d_cosim failed", "icarus shim failed",
                 "mismatched xspice/co-simulator", "time reversal", "impossible delay", "in the past",
                 "no entry function", "event queue overflow")


class PlaybackError(Exception):
    pass


@dataclass
class Case:
    """One delay of one specify path, with the stimulus that plays it."""
    cell:       str
    label:      str             # the path as the model writes it
    transition: str             # 01, 10, 0z, z1, 1z or z0
    kind:       str             # combinational, three_state_enable or three_state_disable
    table:      str             # cell_rise or cell_fall
    related:    str
    output:     str
    side:       dict | None = None
    edge:       str | None = None
    load:       float | None = None     # pF, external
    window:     float | None = None     # s
    via:        tuple = ()      # paths whose delay Icarus takes in this state
    taken:      float | None = None     # s, that delay in whole ticks
    reason:     str = ""        # why a case is not played

    def state(self):
        if self.side is None:
            return "-"
        levels = "&".join(pin if value else "!" + pin for pin, value in self.side.items()) or "-"
        return f"{levels}, {self.related} {self.edge}"


@dataclass
class Result:
    cell:       str
    path:       str
    transition: str
    state:      str
    load:       float | None    # pF
    via:        tuple
    model:      float | None    # ns
    spice:      float | None    # ns
    error:      float | None    # ns, model less SPICE
    bound:      float | None    # ns
    ok:         bool | None     # None where the delay is not played
    reason:     str = ""

    @property
    def share(self):
        return abs(self.error) / self.bound if self.error is not None and self.bound else None


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def judge(model, spice, bound=BOUND):
    """Error (ns) of the model against SPICE, the allowed error, and whether it is within."""
    error = model - spice
    allowed = bound.allowed(spice)
    return error, allowed, abs(error) <= allowed


def worst(results):
    """The played result with the largest error over its bound; None when none was compared."""
    compared = [r for r in results if r.share is not None]
    return max(compared, key=lambda r: r.share) if compared else None


# ----------------------------------------------------------------------
# Sides
# ----------------------------------------------------------------------

def winner(sides, cell, related, output, kind, when, table, i, j, where):
    """Side levels and input edge that .sides.json records for one table entry."""
    try:
        rows = arc_winners(sides, cell, output, related, kind, when, table)
        try:
            label = rows[i][j]
        except (IndexError, TypeError):
            raise SidesError(f"sides record: {cell} {related} -> {output} has no {table} entry at slew {i + 1}, "
                             f"load {j + 1}")
        return parse_winner(label, related)
    except SidesError as error:
        raise PlaybackError(f"{where}: {error}")


# ----------------------------------------------------------------------
# Cases of one model
# ----------------------------------------------------------------------

def template_paths(cell_template, arcs):
    """Specify paths the Liberty arcs give: key -> (delay order, timings by kind).

    arcs are the cell's arcs in the written file, which tell whether a
    three-state path has its disable delays.
    """
    found = {}
    for pin in cell_template.outputs():
        by_related = {}
        for timing in pin.timing:
            by_related.setdefault(timing.related_pin, []).append(timing)
        for related, timings in by_related.items():
            for timing in timings:
                if timing.timing_type == "combinational":
                    cond = condition(timing.sdf_cond) if timing.when else None
                    found[(related, pin.name, cond or "")] = (TWO_STATE_ORDER, {"combinational": timing})
            if any(t.timing_type in (ENABLE, DISABLE) for t in timings):
                try:
                    found[(related, pin.name, "")] = three_state_order(cell_template.name, pin.name, related,
                                                                       timings, arcs)
                except VerilogError as error:
                    raise PlaybackError(str(error))
    return found


def _evaluate(text, levels, where):
    try:
        return Expression(text)(levels)
    except ExpressionError as error:
        raise PlaybackError(f"{where}: {error}")


def check_edge(cell_template, case, where):
    """The recorded state and input edge must make the path's transition."""
    pin = cell_template.pin(case.output)
    before = {**case.side, case.related: 0 if case.edge == "rise" else 1}
    after = {**case.side, case.related: 1 - before[case.related]}
    missing = [p for p in cell_template.inputs() if p not in before]
    extra = [p for p in before if p not in cell_template.inputs()]
    if missing or extra:
        raise PlaybackError(f"{where}: state {case.state()} does not set every input once")

    def level(levels):
        if pin.three_state and _evaluate(pin.three_state, levels, where):
            return "z"
        return str(_evaluate(pin.function, levels, where))

    made = level(before) + level(after)
    if made != case.transition:
        raise PlaybackError(f"{where}: state {case.state()} takes {case.output} {made[0]} to {made[1]}, "
                            f"not {case.transition[0]} to {case.transition[1]}")


# ----------------------------------------------------------------------
# Path Icarus takes
# ----------------------------------------------------------------------
# Icarus 13 (vvp/delay.cc, vvp_fun_modpath::recv_vec4) gathers every path
# to the output whose condition holds, the unconditional one included,
# from the input that changed last, and takes for each transition the
# least of their delays. A conditional path is not preferred as such. A
# default arc holds the slowest state, so its delay never undercuts the
# conditional path of a state and shows only where the two are equal.

def ticks(value):
    """A delay in ns as Icarus keeps it, in whole ticks, rounded."""
    return math.floor(value * 1e-9 / TICK + 0.5)


def choose(found, conditions, key, position_in_order, side):
    """Paths whose delay Icarus takes: the least of every enabled path from the same input."""
    source, output, _ = key
    enabled = []
    for other, path in found.items():
        if other[0] != source or other[1] != output or len(path.delays) != len(found[key].delays):
            continue
        when = conditions[other]
        if when is None or _evaluate(when, side, path.label()):
            enabled.append((ticks(path.delays[position_in_order]), path.label()))
    least = min(value for value, _ in enabled)
    return tuple(label for value, label in enabled if value == least), least * TICK


def model_cases(cell_template, model_file, written, sides):
    """Every delay of every specify path of one model, with its state, edge and load."""
    cell = cell_template.name
    model_file = Path(model_file)
    try:
        source = model_file.read_text()
    except OSError as error:
        raise PlaybackError(f"{model_file}: {error.strerror}")
    try:
        found = parse_specify(source, model_file.name)
    except VerilogError as error:
        raise PlaybackError(str(error))
    if cell not in written:
        raise PlaybackError(f"{cell}: not in the written Liberty file")

    arcs = template_paths(cell_template, written[cell])
    missing = [k for k in arcs if k not in found]
    extra = [found[k].label() for k in found if k not in arcs]
    if missing or extra:
        raise PlaybackError(f"{model_file.name}: paths missing {missing}, paths not in the Liberty file {extra}")
    conditions = {}
    for key, (_, timings) in arcs.items():
        timing = next(iter(timings.values()))
        conditions[key] = timing.when if key[2] else None

    cases = []
    for key, (order, timings) in arcs.items():
        path = found[key]
        if len(path.delays) != len(order):
            raise PlaybackError(f"{model_file.name}: {path.label()} has {len(path.delays)} delays, not {len(order)}")
        related, output, _ = key
        # a two-value path still times all six transitions
        listed = THREE_STATE_ORDER if order is ENABLE_ORDER else order
        positions = {transition: index for index, (transition, _, _) in enumerate(order)}
        for transition, kind, table in listed:
            case = Case(cell=cell, label=path.label(), transition=transition, kind=kind, table=table,
                        related=related, output=output)
            where = f"{cell} {path.label()} {transition}"
            if kind == ENABLE and transition in ("01", "10"):
                case.reason = (f"{related} alone never takes {output} from one level to the other, so Icarus "
                               "has no change of this kind to time")
                cases.append(case)
                continue
            if kind == DISABLE and order is ENABLE_ORDER:
                case.reason = (f"the corner's Liberty file has no disable arc from {related} to {output}, so the "
                               f"model has no {transition} delay of its own")
                cases.append(case)
                continue
            index = positions[transition]
            timing = timings[kind]
            try:
                case.load = shipped_load(timing, table, where)
            except VerilogError as error:
                raise PlaybackError(str(error))
            arc = (related, output, kind, timing.when or "")
            if arc not in written[cell] or table not in written[cell][arc]:
                raise PlaybackError(f"{where}: the written file has no {kind} {table}")
            slews, loads, values = written[cell][arc][table]
            i, j = position(slews, SLEW, SLEW_MATCH), position(loads, case.load, LOAD_MATCH)
            if i is None or j is None:
                raise PlaybackError(f"{where}: {SLEW} ns and {case.load} pF are not a point of the written table")
            case.side, case.edge = winner(sides, cell, related, output, kind, timing.when, table, i, j, where)
            if timing.when and not _evaluate(timing.when, case.side, where):
                raise PlaybackError(f"{where}: .sides.json gives state {case.state()}, where {timing.when} is false")
            check_edge(cell_template, case, where)
            transitions = [written[cell][arc][name][2][i][j] for name in ("rise_transition", "fall_transition")
                           if name in written[cell][arc]]
            largest = max([abs(d) for d in path.delays] + transitions)
            case.window = WINDOW * largest * 1e-9 + FLOOR
            case.via, case.taken = choose(found, conditions, key, index, case.side)
            cases.append(case)
    return cases


# ----------------------------------------------------------------------
# Wrapper and compilation
# ----------------------------------------------------------------------
# d_cosim takes the ports of the top module, inputs and outputs each in
# their order. The wrapper adds an echo of every input and, for a
# three-state output, a flag that is high while it floats, because the
# output bridge cannot tell z from 0. Both are continuous assignments
# without delay.

def wrapper_outputs(cell_template):
    outputs = []
    for pin in cell_template.outputs():
        outputs.append(pin.name)
        if pin.three_state:
            outputs.append(f"{pin.name}_floats")
    return outputs + [f"{pin}_echo" for pin in cell_template.inputs()]


def wrapper(cell_template):
    inputs, outputs = cell_template.inputs(), wrapper_outputs(cell_template)
    ports = [("input", pin) for pin in inputs] + [("output", pin) for pin in outputs]
    lines = module_head(TOP, f"Top of {cell_template.name} under d_cosim", [], ["`timescale 1ns/1fs"], ports)
    connections = ", ".join(f".{p.name}({p.name})" for p in cell_template.outputs())
    connections += "".join(f", .{pin}({pin})" for pin in inputs)
    lines.append(f"  {cell_template.name} model ({connections});")
    lines += [f"  assign {pin.name}_floats = ({pin.name} === 1'bz);"
              for pin in cell_template.outputs() if pin.three_state]
    lines += [f"  assign {pin}_echo = {pin};" for pin in inputs]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def compile_model(cell_template, model_file, folder):
    """The model under its wrapper, compiled for ivlng; returns the .vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / f"{TOP}.v"
    top.write_text(wrapper(cell_template))
    out = folder / f"{cell_template.name}.vvp"
    # without -gspecify Icarus ignores specify blocks
    command = [COMPILER, "-gspecify", "-s", TOP, "-o", str(out), str(top), str(Path(model_file).resolve())]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise PlaybackError(f"{COMPILER}: not found")
    if done.returncode != 0 or not out.is_file():
        raise PlaybackError(f"{model_file}: {COMPILER} failed: {(done.stderr or done.stdout).strip()[:300]}")
    return out.resolve()


def reference(vvp, run_folder):
    """The compiled model as a deck in a worker folder of plinth.run names it.

    ngspice turns the quoted strings of a .model line to lower case, so an
    absolute path with a capital letter (a run name has two) would miss.
    """
    relative = os.path.relpath(vvp, Path(run_folder).resolve() / "worker-0")
    if relative != relative.lower():
        raise PlaybackError(f"{relative}: ngspice would read this path in lower case")
    return relative


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def stimulus(case, vdd, edge):
    """Input edge of the related pin, the measured edge's 50 % time, and the enable hold.

    The pin starts at the level its edge leaves, as in characterisation,
    so the cell's DC operating point is the steady state before the edge.
    The edge has a corner at its 50 % point, so a time point falls on it.
    """
    before, after = (0.0, vdd) if case.edge == "rise" else (vdd, 0.0)
    # the model's outputs are x until its first delays have passed
    quiet = max(START, case.window)
    crossing = quiet + edge.middle(SLEW * 1e-9)
    hold = None
    if case.kind == ENABLE:
        # the cell off and its output held at the other rail until the edge
        level = 0.0 if case.transition == "z1" else vdd
        hold = dict(level=level, switch=[(0.0, 1), (quiet - 1e-12, 1), (quiet - 0.5e-12, 0)])
    corners = [(0.0, before)] + edge.levels(quiet, SLEW * 1e-9, before, after, shares=(0.5,))
    return corners, crossing, hold


def render(case, corner, shares, run, vvp, ports, inputs, outputs, release=None, fallback=False):
    """The deck of one case; release is a disable delay's share of the driving current."""
    vdd, mid = corner.vdd, 0.5 * corner.vdd
    edge = as_edge(shares)
    corners, crossing, hold = stimulus(case, vdd, edge)
    cell_check = crossing + case.window
    model_check = cell_check + COSIM_DELAY
    arrival = crossing + INPUT_DELAY
    marks = (arrival - MARK, arrival + case.taken + MARK)
    target, target_edge = case.output, "rise" if case.transition.endswith("1") else "fall"
    held = None
    if case.kind == DISABLE:
        if not (release is not None and 0 < release < 1):
            raise PlaybackError(f"{case.cell} {case.label} {case.transition}: no release share")
        # the cell drove the level it leaves, against a hold at the other rail
        held = dict(level=vdd if case.transition == "0z" else 0.0, share=release)
    if case.kind == "combinational":
        event, event_edge, data = case.output, target_edge, None
    else:
        # the flag falls when the output is driven again and rises when it floats
        event = f"{case.output}_floats"
        event_edge = "fall" if case.kind == ENABLE else "rise"
        data = case.output if case.kind == ENABLE else None
    env = environment()
    env.filters["time"] = lambda value: f"{value:.12g}"
    return env.get_template("playback.sp").render(
        cell=case.cell, label=case.label, transition=case.transition, state=case.state(), corner=corner,
        run=run, load=case.load, netlist=NETLIST, fallback=fallback, vdd=vdd, mid=mid, ports=ports,
        related=case.related, edge_points=corners, side={pin: level * vdd for pin, level in case.side.items()},
        output=case.output, hold=hold, held=held, threshold=mid - NUDGE if case.edge == "rise" else mid + NUDGE,
        bridge=dict(input=INPUT_DELAY, ramp=OUTPUT_RAMP, cosim=COSIM_DELAY), simulation=simulation_library(),
        vvp=vvp, inputs=inputs, outputs=outputs, point=POINT, step=STEP,
        stop=model_check + OUTPUT_RAMP + 10e-12, edge=case.edge, start=corners[1][0], target=target,
        target_edge=target_edge, echo=f"{case.related}_echo", event=event, event_edge=event_edge, data=data,
        model_start=crossing + COSIM_DELAY, cell_check=cell_check, model_check=model_check, marks=marks)


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

def levels(case, vdd):
    """Levels at the end of the window: the cell's output, the model's event node and Z."""
    cell = vdd if case.transition.endswith("1") else 0.0
    if case.kind == "combinational":
        return cell, cell, None
    if case.kind == ENABLE:
        return cell, 0.0, cell
    return None, vdd, None


def case_job(case, corner, shares, run, vvp, ports, inputs, outputs, release, name):
    def render_deck(only=None, fallback=False):
        return render(case, corner, shares, run, vvp, ports, inputs, outputs, release, fallback)

    def check(result):
        for quantity, level in zip(("cell_end", "model_end", "data_end"), levels(case, corner.vdd)):
            value = result.values.get(quantity)
            if level is not None and value is not None and abs(value - level) > SETTLED * corner.vdd:
                result.failures.append(f"{result.name}: {quantity} at {value:.4g} V, not settled at {level:.4g} V")
        if case.kind == DISABLE:
            check_released(result, 0 if case.transition == "0z" else 1, release)
        return result

    expected = {ENABLE: ENABLE_QUANTITIES, DISABLE: DISABLE_QUANTITIES}.get(case.kind, QUANTITIES)
    return Job(name=name, render=render_deck, points=[POINT], check=check, expected=expected)


def job_name(corner, case, number):
    path = re.sub(r"[^\w]+", "_", case.label).strip("_")
    return f"{corner.name}/{case.cell}/{number:02d}-{path}-{case.transition}"


def trouble(result):
    """Lines of a finished deck's log where the co-simulation reports a fault."""
    if not result.deck:
        return []
    log = Path(result.deck).with_suffix(".log")
    if not log.is_file():
        return [f"{log}: no log"]
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if any(word in line.lower() for word in COSIM_TROUBLE)]


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

def result_of(case, values):
    """The model and SPICE delays of one played case, judged."""
    base = dict(cell=case.cell, path=case.label, transition=case.transition, state=case.state(), load=case.load,
                via=case.via)
    spice = values["cell"] - values["input"]
    echo = values["echo"] - values["input"] - OUTPUT_RAMP / 2 - COSIM_DELAY
    model = values["model"] - values["input"] - OUTPUT_RAMP / 2 - COSIM_DELAY - INPUT_DELAY
    if abs(echo - INPUT_DELAY) > ECHO_MATCH:
        return Result(**base, model=None, spice=spice * 1e9, error=None, bound=None, ok=False,
                      reason=f"the input's echo came {echo * 1e12:.3f} ps after its 50 % crossing, "
                             f"not {INPUT_DELAY * 1e12:.3f} ps")
    error, bound, ok = judge(model * 1e9, spice * 1e9)
    if abs(model - case.taken) > EVENT_MATCH:
        return Result(**base, model=model * 1e9, spice=spice * 1e9, error=error, bound=bound, ok=False,
                      reason=f"the model's event came {model * 1e12:.3f} ps after the input, not at the "
                             f"{case.taken * 1e12:.0f} ps of {' and '.join(case.via)}")
    return Result(**base, model=model * 1e9, spice=spice * 1e9, error=error, bound=bound, ok=ok)


def failed(case, reason):
    return Result(cell=case.cell, path=case.label, transition=case.transition, state=case.state(), load=case.load,
                  via=case.via, model=None, spice=None, error=None, bound=None, ok=False, reason=reason)


def playback(corner_folder, corner, template, cells, run, run_folder, release, workers=None, simulator=SIMULATOR):
    """Every delay of every model of the cells, played beside the cell netlist; a list of Result."""
    folder = Path(corner_folder)
    liberty = folder / f"sg13g2_stdcell_{corner.name}.lib"
    if shutil.which(COMPILER) is None:
        raise PlaybackError(f"{COMPILER}: not found")
    simulation_library()
    if not liberty.is_file():
        raise PlaybackError(f"{liberty}: no written library")
    try:
        written = written_tables(liberty)
    except VerilogError as error:
        raise PlaybackError(str(error))
    try:
        sides = read_sides(liberty.with_suffix(".sides.json"))
    except SidesError as error:
        raise PlaybackError(str(error))
    shares = input_edge(template)
    run_folder = Path(run_folder)

    planned, jobs = [], []
    for cell in cells:
        try:
            cell_template = template.cell(cell)
        except KeyError:
            raise PlaybackError(f"{cell}: not in the template")
        model = model_path(folder / "verilog", cell)
        if not model.is_file():
            raise PlaybackError(f"{model}: no model file")
        cases = model_cases(cell_template, model, written, sides)
        vvp = reference(compile_model(cell_template, model, run_folder / "models" / cell), run_folder)
        ports, _ = kit.subckt(cell)
        inputs, outputs = cell_template.inputs(), wrapper_outputs(cell_template)
        for case in cases:
            if case.reason:
                planned.append((case, None))
                continue
            job = case_job(case, corner, shares, run, vvp, ports, inputs, outputs, release,
                           job_name(corner, case, len(planned)))
            planned.append((case, job.name))
            jobs.append(job)

    done = {r.name: r for r in run_jobs(jobs, run_folder, workers=workers, simulator=simulator)}
    results = []
    for case, name in planned:
        if name is None:
            results.append(Result(cell=case.cell, path=case.label, transition=case.transition, state="-",
                                  load=None, via=(), model=None, spice=None, error=None, bound=None, ok=None,
                                  reason=case.reason))
            continue
        outcome = done.get(name)
        if outcome is None:
            results.append(failed(case, "no run"))
        elif not outcome.ok:
            results.append(failed(case, "; ".join(outcome.failures[:3])))
        elif trouble(outcome):
            results.append(failed(case, "co-simulation: " + "; ".join(trouble(outcome)[:3])))
        elif POINT not in outcome.values:
            results.append(failed(case, "no values"))
        else:
            results.append(result_of(case, outcome.values[POINT]))
    return results


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def _ps(value):
    return "-" if value is None else f"{value * 1e3:.2f}"


def verdict(result):
    if result.ok is None:
        return "not played"
    if result.ok:
        return "ok"
    return "MISS" if result.error is not None else "FAILED"


def lines(results):
    """The results as a table, with the reason of every delay not played or failed."""
    head = ("cell", "path", "delay", "state", "load (fF)", "model (ps)", "SPICE (ps)", "error (ps)",
            "bound (ps)", "verdict", "Icarus takes")
    rows = [(r.cell, r.path, r.transition, r.state, "-" if r.load is None else f"{r.load * 1e3:.3f}",
             _ps(r.model), _ps(r.spice), _ps(r.error), _ps(r.bound), verdict(r), " and ".join(r.via) or "-")
            for r in results]
    widths = [max(len(row[k]) for row in rows + [head]) for k in range(len(head))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip()]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    for result in results:
        if result.reason:
            text.append(f"{verdict(result)}: {result.cell} {result.path} {result.transition}: {result.reason}")
    return text
