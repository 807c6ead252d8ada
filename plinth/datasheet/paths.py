# ----------------------------------------------------------------------
# paths.py
# Timed paths: OpenSTA against whole-path ngspice runs
# ----------------------------------------------------------------------

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import config, kit
from ..characterise.decks import NETLIST, START, environment, ramp
from ..config import ROOT
from ..liberty.function import Expression, ExpressionError, assignments
from ..liberty.lookup import TableLookupError, bilinear, interval
from ..liberty.reader import TemplateError, numbers, parse_file, table_rows, text
from ..run import SIMULATOR, Job, run_jobs
from . import sta
from .netlist import NetlistError, read_mapped
from .path_report import DIGIT, PRECISION, REPORTED, PathError, TimedPath, by_arrival, read_report
from .sides import SidesError, arc_winners, parse_winner, read_sides as read_record

SCRIPT      = ROOT / "sta" / "paths.tcl"
HELD_SCRIPT = ROOT / "sta" / "design_path.tcl"
SDC         = ROOT / "sta" / "sample.sdc"
TOP         = "sample"
CORNERS     = ("typ_1p20V_25C", "slow_1p08V_125C")
COUNT       = 5              # longest paths, one an endpoint
# A path through a three-state driver's disable arc reaches its endpoint
# on the edges of TE_B that turn the driver off, and the enable path on
# the others, so OpenSTA reports four paths an endpoint to keep both.
ENDPOINT_PATHS = 4
LIMIT       = 0.10           # worst error over whole timed paths (specification 7)
THRESHOLDS  = (0.2, 0.8)     # of the input ramp, as the sdc's input transition means
STEP        = 1e-12          # largest transient step (s)
WINDOW      = 1e-9           # added to twice OpenSTA's arrival for the path to settle (s)
SETTLED     = 0.02           # share of vdd every path net must be within at both ends

DELAY_TABLES  = ("cell_rise", "cell_fall")
SLEW_TABLES   = ("rise_transition", "fall_transition")

COMBINATIONAL = "combinational"
ENABLE        = "three_state_enable"
DISABLE       = "three_state_disable"
MARKS         = {"rise": "^", "fall": "v"}


# ----------------------------------------------------------------------
# Written library
# ----------------------------------------------------------------------

@dataclass
class Timing:
    related:  str
    output:   str
    kind:     str               # timing_type
    sense:    str
    when:     str               # "" for a default arc
    tables:   dict              # name -> (index_1, index_2, rows), index_2 as written


@dataclass
class CellModel:
    name:        str
    inputs:      list
    functions:   dict           # output -> Expression
    three_state: dict           # output -> Expression of off, or None
    timings:     list


def read_library(liberty_path):
    path = Path(liberty_path)
    library = parse_file(path, PathError)

    cells = {}
    try:
        for group in library.get_groups("cell"):
            name = text(group.args[0])
            model = CellModel(name=name, inputs=[], functions={}, three_state={}, timings=[])
            for pin in group.get_groups("pin"):
                pin_name, direction = text(pin.args[0]), text(pin.get("direction"))
                if direction == "input":
                    model.inputs.append(pin_name)
                    continue
                if direction != "output" or pin.get("function") is None:
                    raise PathError(f"{path}: {name} pin {pin_name} is neither an input nor an output with a function")
                model.functions[pin_name] = Expression(text(pin.get("function")))
                off = pin.get("three_state")
                model.three_state[pin_name] = Expression(text(off)) if off is not None else None
                for timing in pin.get_groups("timing"):
                    when = timing.get("when")
                    tables = {}
                    for table in timing.groups:
                        if table.group_name in DELAY_TABLES + SLEW_TABLES:
                            tables[table.group_name] = (numbers(table.get("index_1")), numbers(table.get("index_2")),
                                                        table_rows(table))
                    model.timings.append(Timing(related=text(timing.get("related_pin")), output=pin_name,
                                                kind=text(timing.get("timing_type") or COMBINATIONAL),
                                                sense=text(timing.get("timing_sense")),
                                                when=text(when) if when is not None else "", tables=tables))
            cells[name] = model
    except (ExpressionError, TemplateError, TypeError) as error:
        raise PathError(f"{path}: {error}")
    if not cells:
        raise PathError(f"{path}: no cell group")
    return cells


# ----------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------

def read_netlist(netlist_path, top=TOP):
    try:
        return read_mapped(netlist_path, top)
    except NetlistError as error:
        raise PathError(str(error))


# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------

SDC_SLEW = re.compile(r"^set_input_transition\s+(\S+)\s+\[all_inputs\]$")
SDC_LOAD = re.compile(r"^set_load\s+(\S+)\s+\[all_outputs\]$")


def read_sdc(sdc_path=SDC):
    """Input transition (ns) and output load (pF); any other command fails."""
    path = Path(sdc_path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PathError(f"{path}: {error.strerror}")
    found = {}
    for number, line in enumerate(lines, 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        for name, pattern in (("slew", SDC_SLEW), ("load", SDC_LOAD)):
            match = pattern.match(line)
            if match:
                if name in found:
                    raise PathError(f"{path.name}:{number}: a second {name}")
                try:
                    found[name] = float(match.group(1))
                except ValueError:
                    raise PathError(f"{path.name}:{number}: {match.group(1)!r} is not a number")
                break
        else:
            raise PathError(f"{path.name}:{number}: cannot read {line!r}")
    if set(found) != {"slew", "load"}:
        raise PathError(f"{path.name}: needs both set_input_transition and set_load")
    return found["slew"], found["load"]


# ----------------------------------------------------------------------
# Sides record
# ----------------------------------------------------------------------

def read_sides(sides_path):
    try:
        return read_record(sides_path)
    except SidesError as error:
        raise PathError(str(error))


def side_winners(sides, cell, timing, table):
    """Winner rows of one table of a default arc in the sides record."""
    try:
        return arc_winners(sides, cell, timing.output, timing.related, timing.kind, timing.when, table)
    except SidesError as error:
        raise PathError(str(error))


def read_winner(label, side_pins, related, where):
    """Side state and input edge of a winner label, 'B&!C, A rise'."""
    try:
        side, edge = parse_winner(label, related)
    except SidesError as error:
        raise PathError(f"{where}: {error}")
    if sorted(side) != sorted(side_pins):
        raise PathError(f"{where}: winner {label!r} does not fit related pin {related} and side pins {side_pins}")
    return side, edge


def nearest(axis, value):
    """Index of the axis point nearest a value, the lower one on a tie."""
    return min(range(len(axis)), key=lambda index: (abs(axis[index] - value), index))


# ----------------------------------------------------------------------
# Worst arc and side state of each stage
# ----------------------------------------------------------------------

def _levels(edge):
    return (0, 1) if edge == "rise" else (1, 0)


def sensitises(model, timing_kind, output, related, side, input_edge, output_edge):
    """Whether a side state takes the output through the stage's edges."""
    function, off = model.functions[output], model.three_state[output]
    before, after = ({**side, related: level} for level in _levels(input_edge))
    target = _levels(output_edge)
    if timing_kind == ENABLE:
        return bool(off and off(before) and not off(after) and function(after) == target[1])
    if off and (off(before) or off(after)):
        return False
    return (function(before), function(after)) == target


def _admits(timing, stage):
    if timing.kind == COMBINATIONAL:
        if timing.sense == "positive_unate":
            return stage.input_edge == stage.output_edge
        if timing.sense == "negative_unate":
            return stage.input_edge != stage.output_edge
        return timing.sense == "non_unate"
    # a three-state arc's sense is that of the edge that turns the output on or off
    return stage.input_edge == ("rise" if timing.sense == "positive_unate" else "fall")


def _lookup(table, slew, load):
    index_1, index_2, rows = table
    try:
        value = bilinear(index_1, index_2, rows, slew, load).value
        moved = [bilinear(index_1, index_2, rows, slew + a * DIGIT, load + b * DIGIT).value
                 for a in (-1, 1) for b in (-1, 1)]
    except TableLookupError as error:
        raise PathError(str(error))
    return value, max(abs(m - value) for m in moved) + DIGIT + PRECISION


# ----------------------------------------------------------------------
# Default arcs beside when arcs
# ----------------------------------------------------------------------
# A default arc holds the slowest of all side states, and a non-unate one
# the slower input edge as well, so it times a path through an edge that
# its state cannot give. Where the when arcs of a pin pair cover every
# sensitising side state, they time each state exactly and the default
# adds only that pessimism. OpenSTA then runs with
# sta_cond_default_arcs_enabled 0, which drops such default arcs. Where any
# pair of a used cell leaves a state without a when arc, dropping them
# would be optimistic (design review, R6), so they stay.

def uncovered_pairs(library, cells):
    """Pin pairs of the used cells whose when arcs leave a sensitising side state without an arc."""
    found = []
    for name in sorted(cells):
        if name not in library:
            raise PathError(f"cell {name} of the netlist is not in the library")
        model = library[name]
        pairs = {}
        for timing in model.timings:
            if timing.kind == COMBINATIONAL:
                pairs.setdefault((timing.output, timing.related), []).append(timing)
        for (output, related), timings in sorted(pairs.items()):
            conditions = [Expression(t.when) for t in timings if t.when]
            if not conditions:
                continue
            function = model.functions[output]
            others = [pin for pin in model.inputs if pin != related]
            for side in assignments(others):
                if function({**side, related: 0}) == function({**side, related: 1}):
                    continue
                if not any(condition({**side, related: 0}) for condition in conditions):
                    found.append((name, output, related, _literal(side)))
    return found


def default_arcs_used(timings, default_arcs):
    """The arcs OpenSTA times for one pin pair."""
    if default_arcs or not any(t.when for t in timings):
        return list(timings)
    return [t for t in timings if t.when or t.kind != COMBINATIONAL]


# OpenSTA times every arc of a pin pair that is enabled, and a path takes
# the largest delay. The arc is found again by looking up each table at
# the printed slew and load. The tolerance covers the rounding of all
# three printed figures.

class DisablePath(PathError):
    """A path whose worst arc at some stage is a disable arc."""


def worst_arc(model, stage, default_arcs=True):
    """The arc whose delay OpenSTA reported: the largest of the stage's arcs, matched to the figure."""
    where = f"{stage.instance} ({stage.cell}) {stage.input} -> {stage.output}"
    table = "cell_rise" if stage.output_edge == "rise" else "cell_fall"
    candidates = []
    pair = [t for t in model.timings if t.output == stage.output and t.related == stage.input]
    for timing in default_arcs_used(pair, default_arcs):
        if not _admits(timing, stage):
            continue
        if table not in timing.tables:
            raise PathError(f"{where}: {timing.kind} arc {timing.when or 'default'} has no {table}")
        value, tolerance = _lookup(timing.tables[table], stage.input_slew, stage.load)
        candidates.append((value, tolerance, timing))
    if not candidates:
        raise PathError(f"{where}: no arc of the library takes {stage.input_edge} to {stage.output_edge}")
    largest = max(value for value, _, _ in candidates)
    matched = [(value, timing) for value, tolerance, timing in candidates
               if abs(value - stage.delay) <= tolerance and largest - value <= tolerance]
    if not matched:
        shown = ", ".join(f"{t.when or 'default'} {v:.6f}" for v, _, t in candidates)
        raise PathError(f"{where}: OpenSTA's delay {stage.delay:.6f} ns is not the largest arc's lookup ({shown})")
    # a when arc that ties with the default fixes its state exactly
    matched.sort(key=lambda pair: pair[1].when == "")
    timing = matched[0][1]
    if timing.kind == DISABLE:
        raise DisablePath(f"{where}: a disable arc leaves its net floating, so the path has no end crossing")
    return timing, table


# A default arc holds the slowest of its side states entry by entry, and
# the sides record names the winner of each entry. The state taken is the
# winner of the entry nearest OpenSTA's slew and load, on each axis alone.
# Where the four entries around that point disagree, the printout says so.
# A non-unate default arc also takes the slower input edge, so its entry may
# come from the edge that the path does not take. No state reproduces such
# an entry on the path, and the one state that gives the path's edges is
# simulated.

def side_state(model, stage, timing, table, sides):
    """Off-path input levels that the worst arc assumes, and how they were chosen."""
    where = f"{stage.instance} ({stage.cell}) {stage.input} -> {stage.output}"
    side_pins = [pin for pin in model.inputs if pin != stage.input]
    fitting = [side for side in assignments(side_pins)
               if sensitises(model, timing.kind, stage.output, stage.input, side, stage.input_edge,
                             stage.output_edge)]
    if not fitting:
        raise PathError(f"{where}: no side state takes the output {stage.output_edge} on {stage.input} "
                        f"{stage.input_edge}")

    if timing.when:
        condition = Expression(timing.when)
        if stage.input in condition.pins():
            raise PathError(f"{where}: when {timing.when!r} names the related pin")
        chosen = [side for side in fitting if condition(side)]
        if len(chosen) != 1:
            raise PathError(f"{where}: when {timing.when!r} leaves {len(chosen)} side states, not one")
        return chosen[0], "its condition"

    if len(fitting) == 1 and not side_pins:
        return {}, "no side input"
    winners = side_winners(sides, stage.cell, timing, table)
    index_1, index_2, rows = timing.tables[table]
    if len(winners) != len(rows) or any(len(w) != len(r) for w, r in zip(winners, rows)):
        raise PathError(f"{where}: sides record {table} is not the shape of the table")
    i, j = nearest(index_1, stage.input_slew), nearest(index_2, stage.load)
    side, edge = read_winner(winners[i][j], side_pins, stage.input, f"{where} {table}[{i}][{j}]")
    how = f"sides {table}[{i}][{j}]"
    try:
        low, _ = interval(index_1, stage.input_slew)
        left, _ = interval(index_2, stage.load)
    except TableLookupError as error:
        raise PathError(f"{where}: {error}")
    around = {winners[a][b] for a in (low, low + 1) for b in (left, left + 1)}
    if len(around) > 1:
        how += f", neighbours differ ({'; '.join(sorted(around))})"
    if edge == stage.input_edge:
        if side not in fitting:
            raise PathError(f"{where}: sides record state {winners[i][j]!r} does not give the path's edges")
        return side, how
    # a non-unate default arc's entry may come from the other input edge
    if len(fitting) != 1:
        raise PathError(f"{where}: entry {winners[i][j]!r} is of the other input edge and "
                        f"{len(fitting)} states fit the path's edges")
    return fitting[0], how + f" gives {winners[i][j]!r}, of the other input edge; the path's edges fix the state"


def resolve(path, library, sides, default_arcs=True):
    """Fill in each stage's worst arc and side state."""
    for stage in path.stages:
        if stage.cell not in library:
            raise PathError(f"{stage.instance}: cell {stage.cell} is not in the library")
        model = library[stage.cell]
        if stage.output not in model.functions or stage.input not in model.inputs:
            raise PathError(f"{stage.instance}: {stage.cell} has no arc {stage.input} -> {stage.output}")
        timing, table = worst_arc(model, stage, default_arcs)
        stage.timing = timing
        stage.kind = timing.kind
        stage.arc = f"when {timing.when}" if timing.when else ("enable" if timing.kind == ENABLE else "default")
        stage.side, stage.how = side_state(model, stage, timing, table, sides)
    return path


# ----------------------------------------------------------------------
# Arrival along the path's own arcs
# ----------------------------------------------------------------------
# OpenSTA keeps one slew a pin and edge, the largest over every arc into
# the pin, from either edge of every input and from every driver of the
# net. Its arrival therefore carries slews of arcs that the path does not
# take (a non-unate input's other edge, the other driver of a bus), even
# where case analysis disables them. The simulation drives each stage
# through the path's own arc alone, so the check sets it beside the
# arrival along those arcs: each stage's delay and output slew looked up
# in its arc's tables at the slew of the stage before and the net load
# that OpenSTA printed.

@dataclass
class Along:
    input_slew: float           # ns
    delay:      float           # ns
    slew:       float           # ns, at the output


def along(path):
    """Each stage's input slew, delay and output slew along the path's own arcs."""
    slew, found = path.start_slew, []
    for stage in path.stages:
        where = f"{stage.instance} ({stage.cell}) {stage.input} -> {stage.output}"
        if stage.timing is None:
            raise PathError(f"{where}: no arc was resolved")
        edge = stage.output_edge
        names = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
        missing = [name for name in names if name not in stage.timing.tables]
        if missing:
            raise PathError(f"{where}: its {stage.arc} arc has no {' or '.join(missing)}")
        try:
            delay, out = (bilinear(*stage.timing.tables[name], slew, stage.load).value for name in names)
        except TableLookupError as error:
            raise PathError(f"{where}: {error}")
        found.append(Along(input_slew=slew, delay=delay, slew=out))
        slew = out
    return found


# ----------------------------------------------------------------------
# Circuit of a path
# ----------------------------------------------------------------------

def _literal(side):
    return "&".join(pin if value else "!" + pin for pin, value in side.items()) or "-"


def _rail(value):
    return "VDD" if value else "VSS"


def load_state(model, pin):
    """Tie levels of a fanout cell's other inputs: the first state in which the pin switches a driven output."""
    others = [p for p in model.inputs if p != pin]
    for output, function in model.functions.items():
        off = model.three_state[output]
        for side in assignments(others):
            low, high = {**side, pin: 0}, {**side, pin: 1}
            if off and (off(low) or off(high)):
                continue
            if function(low) != function(high):
                return side
        if off:
            for side in assignments(others):
                low, high = {**side, pin: 0}, {**side, pin: 1}
                if off(low) != off(high):
                    return side
    raise PathError(f"{model.name}: input {pin} switches no output")


def off_state(model, output):
    """Input levels that turn a three-state output off."""
    off = model.three_state.get(output)
    if off is None:
        raise PathError(f"{model.name}: {output} is a second driver of a path net but not three-state")
    for levels in assignments(model.inputs):
        if off(levels):
            return levels
    raise PathError(f"{model.name}: no input state turns {output} off")


def _ports(cell, connections):
    """Subcircuit port order of the kit netlist, each port connected."""
    ports, _ = kit.subckt(cell)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise PathError(f"{cell}: kit ports {missing} are not connected")
    return [connections[port] for port in ports]


def circuit(path, library, netlist, output_load):
    """Instances, loads and measured nets of one path, with node names of their own."""
    nodes = [path.start_net] + [stage.net for stage in path.stages]
    if len(set(nodes)) != len(nodes):
        raise PathError(f"path {path.label()}: a net is passed twice")
    node = {net: f"p{index}" for index, net in enumerate(nodes)}
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    stages, loads, drivers, ports, holds = [], [], [], [], []
    placed = set()

    for index, stage in enumerate(path.stages):
        cell, pins = netlist.instances.get(stage.instance, (None, None))
        if cell != stage.cell:
            raise PathError(f"{stage.instance}: {cell or 'not'} in the netlist, {stage.cell} in the report")
        if pins.get(stage.input) != nodes[index] or pins.get(stage.output) != stage.net:
            raise PathError(f"{stage.instance}: {stage.input} or {stage.output} is on another net than the report's")
        model = library[stage.cell]
        connections = {**supplies, stage.input: node[nodes[index]], stage.output: node[stage.net]}
        connections.update({pin: _rail(value) for pin, value in stage.side.items()})
        for output in model.functions:
            connections.setdefault(output, f"s{index}_{output.lower()}")
        edges = f"{stage.input} {stage.input_edge} to {stage.output} {stage.output_edge}"
        stages.append(dict(name=f"XS{index + 1}", cell=stage.cell, ports=_ports(stage.cell, connections),
                           comment=f"stage {index + 1}: {stage.instance} {stage.cell}, {edges}, "
                                   f"{stage.arc} arc, {_literal(stage.side)} ({stage.how})"))
        placed.add((stage.instance, stage.input))
        placed.add((stage.instance, stage.output))
        if stage.kind == ENABLE:
            holds.append(dict(node=node[stage.net], rail=_rail(stage.output_edge == "fall")))

    # the start is an ideal source, which its fanout cannot slow
    for net in nodes[1:]:
        if netlist.ports.get(net) == "output":
            ports.append(dict(node=node[net], load=output_load))
        elif net in netlist.ports:
            raise PathError(f"net {net} of the path is an input port")
        for instance, pin in netlist.on(net):
            if (instance, pin) in placed:
                continue
            cell = netlist.instances[instance][0]
            if cell not in library:
                raise PathError(f"{instance}: cell {cell} is not in the library")
            model = library[cell]
            number = len(loads) + len(drivers) + 1
            outputs = {output: f"q{number}_{output.lower()}" for output in model.functions}
            if pin in model.inputs:
                side = load_state(model, pin)
                connections = {**supplies, **outputs, pin: node[net]}
                connections.update({p: _rail(v) for p, v in side.items()})
                loads.append(dict(name=f"XL{number}", cell=cell, ports=_ports(cell, connections),
                                  outputs=list(outputs.values()),
                                  comment=f"{net}: {instance}/{pin} {cell}, tied {_literal(side)}"))
            elif pin in model.functions:
                levels = off_state(model, pin)
                outputs[pin] = node[net]
                connections = {**supplies, **outputs, **{p: _rail(v) for p, v in levels.items()}}
                drivers.append(dict(name=f"XD{number}", cell=cell, ports=_ports(cell, connections),
                                    outputs=[n for p, n in outputs.items() if p != pin],
                                    comment=f"{net}: {instance}/{pin} {cell}, off at {_literal(levels)}"))
            else:
                raise PathError(f"{instance}: pin {pin} of {cell} is not in the library")

    if netlist.ports.get(path.end) != "output" or nodes[-1] != path.end:
        raise PathError(f"path {path.label()}: ends on net {nodes[-1]}, not at output port {path.end}")
    if netlist.ports.get(path.start) != "input" or path.start_net != path.start:
        raise PathError(f"path {path.label()}: starts on net {path.start_net}, not at input port {path.start}")
    edges = [path.start_edge] + [stage.output_edge for stage in path.stages]
    nets = [dict(index=index, net=net, node=node[net], edge=edge)
            for index, (net, edge) in enumerate(zip(nodes, edges))]
    return dict(stages=stages, loads=loads, drivers=drivers, ports=ports, holds=holds, nets=nets)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def render_path(path, parts, corner, input_slew, receiver, run, fallback=False, netlist=NETLIST):
    vdd = corner.vdd
    full = ramp(input_slew * 1e-9, THRESHOLDS)
    t_start, t_end = START, START + full
    t_stop = t_end + 2 * path.arrival * 1e-9 + WINDOW
    before, after = (0, vdd) if path.start_edge == "rise" else (vdd, 0)
    nets = parts["nets"]
    start = dict(net=path.start, node=nets[0]["node"], edge=path.start_edge, before=before, after=after)
    end = dict(node=nets[-1]["node"], edge=path.end_edge)
    return environment().get_template("path.sp").render(
        title=f"path {path.label()}, {len(path.stages)} stages", corner=corner, run=run, netlist=netlist,
        fallback=fallback, vdd=vdd, mid=0.5 * vdd, receiver=receiver, step=STEP, t_start=t_start,
        t_end=t_end, t_stop=t_stop, t_check=t_stop - 0.001 * (t_stop - t_end), start=start, end=end,
        **parts)


def expected(path):
    names = ["delay"]
    for index in range(len(path.stages) + 1):
        names += [f"at_{index}", f"first_{index}", f"last_{index}"]
    return tuple(names)


def level_check(path, vdd):
    """Every path net must start at the rail it leaves and end at the one it reaches."""
    edges = [path.start_edge] + [stage.output_edge for stage in path.stages]

    def check(point):
        for index, edge in enumerate(edges):
            for moment, level in zip(("first", "last"), _levels(edge)):
                value = point.values.get(f"{moment}_{index}")
                if value is not None and abs(value - level * vdd) > SETTLED * vdd:
                    point.failures.append(f"net {index} at {value:.4g} V, not at {level * vdd:.4g} V "
                                          f"({moment}_{index})")
        return point

    return check


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

@dataclass
class PathResult:
    path:     TimedPath
    spice:    float             # ns, 50 % to 50 %
    arrivals: list              # ns, SPICE 50 % crossing of each stage's output after the start's
    error:    float             # (arrival along the path's arcs - SPICE) / SPICE
    passed:   bool
    own:      float = None      # ns, arrival along the path's own arcs
    stages:   list = field(default_factory=list)    # Along of each stage
    graph_error: float = None   # (OpenSTA's arrival - SPICE) / SPICE


@dataclass
class PathsResult:
    corner:   str
    run:      str
    paths:    list
    worst:    PathResult
    missed:   list
    wall:     float             # s, the whole check
    cpu:       float            # s, ngspice
    report:    Path
    uncovered: list = field(default_factory=list)    # pin pairs that keep default arcs on
    released:  list = field(default_factory=list)    # (path, reason) passed over for a disable arc


def judge(path, spice, arrivals=(), stages=None):
    """Error of the arrival along the path's own arcs against the simulated delay, relative to the simulation.

    stages are the Along figures of the path's stages. Without them the
    arrival is OpenSTA's own, as for a path whose pins take no other arc.
    """
    if not spice > 0:
        raise PathError(f"path {path.label()}: simulated delay {spice} ns is not positive")
    own = path.arrival if stages is None else sum(stage.delay for stage in stages)
    error = (own - spice) / spice
    return PathResult(path=path, spice=spice, arrivals=list(arrivals), error=error, passed=abs(error) <= LIMIT,
                      own=own, stages=list(stages or ()), graph_error=(path.arrival - spice) / spice)


def choose(found, count, resolve_path):
    """The count longest paths that can be simulated, one an endpoint, and those passed over.

    A path through a disable arc ends on a floating net, so it has no end
    crossing to simulate. It is passed over and kept with its reason, and
    the endpoint takes its longest path without one.
    """
    chosen, released, ends = [], [], set()
    for path in by_arrival(found):
        if len(chosen) == count:
            break
        if path.end in ends:
            continue
        try:
            resolve_path(path)
        except DisablePath as error:
            released.append((path, str(error)))
            continue
        chosen.append(path)
        ends.add(path.end)
    if len(chosen) < count:
        raise PathError(f"OpenSTA reported paths to {len(chosen)} endpoints that can be simulated, fewer than "
                        f"the {count} asked for")
    return chosen, released


def worst(results):
    """The result of largest error magnitude, the first among equals."""
    if not results:
        raise PathError("no path was judged")
    return max(results, key=lambda result: (abs(result.error), -results.index(result)))


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def paths(liberty_path, sides_path, netlist_path, corner, folder, count=COUNT, workers=None, run="paths",
          simulator=SIMULATOR, receiver=None):
    """Judge the count longest paths of a mapped netlist; a failed run or read raises PathError."""
    begun = time.monotonic()
    if isinstance(corner, str):
        corner = config.load().corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = read_library(liberty_path)
    sides = read_sides(sides_path)
    netlist = read_netlist(netlist_path)
    input_slew, output_load = read_sdc(SDC)
    if receiver is None:
        receiver = config.load().capacitance.load

    uncovered = uncovered_pairs(library, {cell for cell, _ in netlist.instances.values()})
    default_arcs = bool(uncovered)
    variables = dict(liberty=Path(liberty_path).resolve(), netlist=Path(netlist_path).resolve(), top=TOP,
                     sdc=SDC, count=REPORTED, endpoint_paths=ENDPOINT_PATHS, default_arcs=int(default_arcs))
    try:
        report_text = sta.run(SCRIPT, variables, folder)
    except sta.StaError as error:
        raise PathError(str(error))
    report = folder / "paths.rpt"
    report.write_text(report_text)
    chosen, released = choose(read_report(report_text), count,
                              lambda path: resolve(path, library, sides, default_arcs))

    jobs = []
    for number, path in enumerate(chosen, 1):
        if path.start_slew != input_slew:
            raise PathError(f"path {path.label()}: start slew {path.start_slew} ns, not the sdc's {input_slew} ns")
        parts = circuit(path, library, netlist, output_load)

        def render(only=None, fallback=False, path=path, parts=parts):
            return render_path(path, parts, corner, input_slew, receiver, run, fallback)

        jobs.append(Job(name=f"{corner.name}/path-{number}", render=render, points=["path"],
                        expected=expected(path), check=level_check(path, corner.vdd)))

    found = run_jobs(jobs, folder / "runs", workers=workers, simulator=simulator)
    failed = [result for result in found if not result.ok]
    if failed:
        first = failed[0]
        raise PathError(f"{len(failed)} of {len(found)} path runs failed; {first.name}: "
                        + "; ".join(first.failures[:3]) + f" (deck {first.deck})")

    results = []
    for path, result in zip(chosen, found):
        values = result.values["path"]
        crossings = [values[f"at_{index}"] for index in range(len(path.stages) + 1)]
        arrivals = [(crossing - crossings[0]) * 1e9 for crossing in crossings[1:]]
        results.append(judge(path, values["delay"] * 1e9, arrivals, along(path)))
    return PathsResult(corner=corner.name, run=run, paths=results, worst=worst(results),
                       missed=[r for r in results if not r.passed], wall=time.monotonic() - begun,
                       cpu=sum(result.cpu for result in found), report=report, uncovered=uncovered,
                       released=released)


# ----------------------------------------------------------------------
# One path through the whole design
# ----------------------------------------------------------------------
# Every cell of the mapped design is simulated, every input but the start
# is held at a level from the operating point, and OpenSTA times the same
# path with those levels as case analysis. No side state is chosen here,
# so the levels alone decide which arc each stage takes.

@dataclass
class HeldPath:
    corner:   str
    path:     TimedPath
    held:     dict              # input port -> 0 or 1
    spice:    float             # ns, 50 % to 50 %
    error:    float             # (OpenSTA - SPICE) / SPICE
    passed:   bool
    cpu:      float


def _node_names(netlist):
    """SPICE node of every net and port bit, numbered in netlist order."""
    names = {}
    for bit in netlist.ports:
        names.setdefault(bit, f"n{len(names) + 1}")
    for _, pins in netlist.instances.values():
        for net in pins.values():
            names.setdefault(net, f"n{len(names) + 1}")
    return names


def design_circuit(netlist, library, start, held):
    """Instances, held inputs and output ports of the whole design."""
    inputs = sorted(bit for bit, kind in netlist.ports.items() if kind == "input")
    if start not in inputs:
        raise PathError(f"{start} is not an input port of {netlist.top}")
    if set(held) != set(inputs) - {start}:
        missing = sorted(set(inputs) - {start} - set(held))
        extra = sorted(set(held) - set(inputs))
        raise PathError(f"held levels must name every input but {start}: missing {missing}, not inputs {extra}")
    if any(level not in (0, 1) for level in held.values()):
        raise PathError(f"held levels must be 0 or 1: {held}")
    node = _node_names(netlist)
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    instances = []
    for name, (cell, pins) in netlist.instances.items():
        if cell not in library:
            raise PathError(f"{name}: cell {cell} is not in the library")
        connections = {**supplies, **{pin: node[net] for pin, net in pins.items()}}
        instances.append(dict(name=name.lstrip("\\").replace("$", "_"), cell=cell,
                              ports=_ports(cell, connections)))
    outputs = [dict(node=node[bit]) for bit, kind in netlist.ports.items() if kind == "output"]
    return node, instances, outputs


def render_design(title, node, instances, outputs, start, start_edge, end, end_edge, held, corner,
                  input_slew, output_load, arrival, run, fallback=False, netlist=NETLIST):
    vdd = corner.vdd
    full = ramp(input_slew * 1e-9, THRESHOLDS)
    t_start, t_end = START, START + full
    t_stop = t_end + 2 * arrival * 1e-9 + WINDOW
    before, after = (0, vdd) if start_edge == "rise" else (vdd, 0)
    return environment().get_template("design.sp").render(
        title=title, corner=corner, run=run, netlist=netlist, fallback=fallback, vdd=vdd, mid=0.5 * vdd,
        start=dict(port=start, node=node[start], edge=start_edge, before=before, after=after),
        end=dict(node=node[end], edge=end_edge),
        held=[dict(node=node[port], level=level * vdd) for port, level in sorted(held.items())],
        instances=instances, outputs=outputs, load=output_load, step=STEP, t_start=t_start, t_end=t_end,
        t_stop=t_stop, t_check=t_stop - 0.001 * (t_stop - t_end))


def held_path(liberty_path, netlist_path, corner, start, start_edge, end, end_edge, held, folder,
              run="held", simulator=SIMULATOR):
    """One path of the mapped design with its other inputs held, OpenSTA against ngspice."""
    if isinstance(corner, str):
        corner = config.load().corner(corner)
    if start_edge not in MARKS or end_edge not in MARKS:
        raise PathError(f"edges must be rise or fall, not {start_edge!r} and {end_edge!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = read_library(liberty_path)
    netlist = read_netlist(netlist_path)
    if netlist.ports.get(end) != "output":
        raise PathError(f"{end} is not an output port of {netlist.top}")
    input_slew, output_load = read_sdc(SDC)
    node, instances, outputs = design_circuit(netlist, library, start, held)

    uncovered = uncovered_pairs(library, {cell for cell, _ in netlist.instances.values()})
    variables = dict(liberty=Path(liberty_path).resolve(), netlist=Path(netlist_path).resolve(), top=TOP,
                     sdc=SDC, default_arcs=int(bool(uncovered)), start=start, start_edge=start_edge, end=end,
                     end_edge=end_edge, held=" ".join(f"{{{port}}} {level}" for port, level in sorted(held.items())))
    try:
        report_text = sta.run(HELD_SCRIPT, variables, folder)
    except sta.StaError as error:
        raise PathError(str(error))
    (folder / "path.rpt").write_text(report_text)
    found = read_report(report_text)
    if len(found) != 1:
        raise PathError(f"OpenSTA reported {len(found)} paths from {start} {start_edge} to {end} {end_edge}, not one")
    path = found[0]
    if (path.start, path.start_edge, path.end, path.end_edge) != (start, start_edge, end, end_edge):
        raise PathError(f"OpenSTA reported {path.label()}, not {start} {start_edge} to {end} {end_edge}")
    if path.start_slew != input_slew:
        raise PathError(f"path {path.label()}: start slew {path.start_slew} ns, not the sdc's {input_slew} ns")

    title = f"{path.label()}, {len(instances)} cells, {len(held)} inputs held"

    def render(only=None, fallback=False):
        return render_design(title, node, instances, outputs, start, start_edge, end, end_edge, held, corner,
                             input_slew, output_load, path.arrival, run, fallback)

    def settled(point):
        for moment, level in zip(("first", "last"), _levels(end_edge)):
            value = point.values.get(moment)
            if value is not None and abs(value - level * corner.vdd) > SETTLED * corner.vdd:
                point.failures.append(f"{end} at {value:.4g} V, not at {level * corner.vdd:.4g} V ({moment})")
        return point

    job = Job(name=f"{corner.name}/held", render=render, points=["path"], expected=("delay", "first", "last"),
              check=settled)
    result = run_jobs([job], folder / "runs", workers=1, simulator=simulator)[0]
    if not result.ok:
        raise PathError("the design run failed: " + "; ".join(result.failures[:3]) + f" (deck {result.deck})")
    spice = result.values["path"]["delay"] * 1e9
    judged = judge(path, spice)
    return HeldPath(corner=corner.name, path=path, held=dict(held), spice=spice, error=judged.error,
                    passed=judged.passed, cpu=result.cpu)


# ----------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------

def summary(result):
    """Figures of one corner's check, for the run report."""
    return {"run": result.run, "default_arcs": bool(result.uncovered), "limit_pct": 100 * LIMIT,
            "paths": [{"path": judged.path.label(), "stages": len(judged.path.stages),
                       "opensta_ns": judged.path.arrival, "own_ns": judged.own, "spice_ns": judged.spice,
                       "error_pct": 100 * judged.error, "opensta_error_pct": 100 * judged.graph_error,
                       "passed": judged.passed} for judged in result.paths],
            "worst": result.paths.index(result.worst), "wall_s": result.wall, "cpu_s": result.cpu,
            "released": [{"path": path.label(), "opensta_ns": path.arrival, "reason": reason}
                         for path, reason in result.released]}


def lines(result):
    """Every path with its stages, both delays and the error, then the worst."""
    out = ["slews, delays and arrivals in ns, loads in pF; error (own arcs - SPICE) / SPICE, where own arcs is "
           "the arrival along the path's own arcs, and OpenSTA's own error beside it"]
    if result.uncovered:
        shown = ", ".join(f"{cell} {related}>{output} {side}" for cell, output, related, side in result.uncovered)
        out.append(f"default arcs enabled in OpenSTA: when arcs leave side states without an arc ({shown})")
    else:
        out.append("default arcs disabled in OpenSTA (sta_cond_default_arcs_enabled 0): the when arcs of every "
                   "used pin pair cover all its side states")
    for number, judged in enumerate(result.paths, 1):
        path = judged.path
        out.append(f"path {number}: {path.label()}, {len(path.stages)} stages")
        out.append(f"  own arcs {judged.own:.6f} ns, SPICE {judged.spice:.6f} ns, error {100 * judged.error:+.2f} %, "
                   f"{'pass' if judged.passed else 'MISS'}; OpenSTA {path.arrival:.6f} ns, "
                   f"{100 * judged.graph_error:+.2f} %")
        out.append(f"  {'stage':<6}{'instance':<9}{'cell':<16}{'pins':<8}{'edges':<6}{'arc':<9}{'load':>9}"
                   f"{'STA slew':>10}{'STA delay':>11}{'own slew':>10}{'own delay':>11}{'SPICE delay':>13}"
                   f"{'SPICE at':>10}  side state")
        before = 0.0
        stages = judged.stages or [None] * len(path.stages)
        for index, (stage, own, spice) in enumerate(zip(path.stages, stages, judged.arrivals), 1):
            pins = f"{stage.input}>{stage.output}"
            edges = f"{MARKS[stage.input_edge]} {MARKS[stage.output_edge]}"
            mine = f"{own.slew:>10.6f}{own.delay:>11.6f}" if own else f"{'':>10}{'':>11}"
            out.append(f"  {index:<6}{stage.instance:<9}{stage.cell:<16}{pins:<8}{edges:<6}{stage.arc:<9}"
                       f"{stage.load:>9.6f}{stage.slew:>10.6f}{stage.delay:>11.6f}{mine}"
                       f"{spice - before:>13.6f}{spice:>10.6f}  {_literal(stage.side)} ({stage.how})")
            before = spice
    for path, reason in result.released:
        out.append(f"not simulated: {path.label()}, OpenSTA {path.arrival:.6f} ns: {reason}")
    chosen = result.worst
    out.append(f"worst: path {result.paths.index(chosen) + 1}, {chosen.path.label()}, "
               f"error {100 * chosen.error:+.2f} % against a limit of {100 * LIMIT:.0f} %, "
               f"OpenSTA's own {100 * chosen.graph_error:+.2f} %")
    return out
