# ----------------------------------------------------------------------
# verilog.py
# Verilog specify models from written tables, and parse-back
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from ..liberty.function import Expression, ExpressionError
from ..liberty.reader import parse_file, written_arcs
from ..liberty.writer import number, write_atomic

SLEW          = 0.174        # ns, input slew of every specify delay
LOAD_POSITION = 2            # the third shipped external load of each arc
SLEW_MATCH    = 1e-9         # ns, a grid point as printed
LOAD_MATCH    = 1e-6         # pF, Z's index_2 less its printed capacitance

# A specify delay is printed as its table entry is, so a read-back value
# equals the entry. The tolerance only absorbs float parsing.
DELAY_MATCH   = 1e-6         # ns

ENABLE  = "three_state_enable"
DISABLE = "three_state_disable"

# Six-delay order of IEEE 1364, 14.3.1: 01, 10, 0z, z1, 1z, z0. A
# three-state pin never takes Z from 0 to 1 by itself, so 01 and 10 carry
# the enable delays of the same output edge.
THREE_STATE_ORDER = (("01", ENABLE, "cell_rise"), ("10", ENABLE, "cell_fall"),
                     ("0z", DISABLE, "cell_rise"), ("z1", ENABLE, "cell_rise"),
                     ("1z", DISABLE, "cell_fall"), ("z0", ENABLE, "cell_fall"))
TWO_STATE_ORDER   = (("01", "combinational", "cell_rise"), ("10", "combinational", "cell_fall"))

# A corner whose disable job failed keeps the enable arc alone. A list of
# six cannot leave 0z and 1z out, so such a path gives two values, and by
# Table 14-3 of IEEE 1364-2005 01, 0z and z1 take the first and 10, 1z
# and z0 the second.
ENABLE_ORDER      = (("z1", ENABLE, "cell_rise"), ("z0", ENABLE, "cell_fall"))


class VerilogError(Exception):
    pass


@dataclass
class SpecifyPath:
    source:      str
    output:      str
    condition:   str | None
    delays:      tuple            # (transition, value in ns, where it came from)
    enable_only: bool = False     # a three-state path of a corner without its disable arc

    def key(self):
        return (self.source, self.output, self.condition or "")

    def label(self):
        path = f"({self.source} => {self.output})"
        return f"if ({self.condition}) {path}" if self.condition else path


# ----------------------------------------------------------------------
# Written tables
# ----------------------------------------------------------------------

def written_tables(liberty_path):
    """Cell -> (related, output, timing_type, when) -> table name -> (index_1, external loads, values)."""
    path = Path(liberty_path)
    return written_arcs(parse_file(path, VerilogError), path, VerilogError)


def position(axis, value, tolerance):
    for index, point in enumerate(axis):
        if abs(point - value) <= tolerance:
            return index
    return None


def entry(tables, name, load, where):
    """Table entry at SLEW and an external load, which must both be grid points."""
    if name not in tables:
        raise VerilogError(f"{where}: no {name} table")
    slews, loads, values = tables[name]
    i = position(slews, SLEW, SLEW_MATCH)
    if i is None:
        raise VerilogError(f"{where} {name}: slew {SLEW} ns is not a point of index_1 {list(slews)}")
    j = position(loads, load, LOAD_MATCH)
    if j is None:
        raise VerilogError(f"{where} {name}: external load {load} pF is not a point of the table's load axis")
    return values[i][j]


# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------

def condition(sdf_cond):
    """sdf_cond as a Verilog condition, without a redundant outer pair of parentheses."""
    cond = " ".join(sdf_cond.split())
    while cond.startswith("(") and cond.endswith(")") and _balanced(cond[1:-1]):
        cond = cond[1:-1].strip()
    return cond


def _balanced(body):
    depth = 0
    for char in body:
        depth += {"(": 1, ")": -1}.get(char, 0)
        if depth < 0:
            return False
    return depth == 0


def shipped_load(timing, name, where):
    table = timing.tables.get(name)
    if table is None or len(table.index_2) <= LOAD_POSITION:
        raise VerilogError(f"{where}: the shipped {name} has no load number {LOAD_POSITION + 1}")
    return table.index_2[LOAD_POSITION]


def three_state_order(cell, output, related, timings, arcs):
    """Delay order and timings by kind of a three-state path, by the arcs the written file holds.

    The template must give one enable arc and at most one disable arc,
    none with a when. Where the written file has no disable arc, the
    path gives the enable delays alone.
    """
    three_state = [t for t in timings if t.timing_type in (ENABLE, DISABLE)]
    kinds = [t.timing_type for t in three_state]
    if kinds.count(ENABLE) != 1 or kinds.count(DISABLE) > 1 or any(t.when for t in three_state):
        raise VerilogError(f"{cell}: {related} to {output} needs one enable arc and at most one disable arc, "
                           "none with a when")
    by_kind = {t.timing_type: t for t in three_state}
    if (related, output, DISABLE, "") not in arcs:
        return ENABLE_ORDER, by_kind
    if DISABLE not in by_kind:
        raise VerilogError(f"{cell}: the written file has a disable arc from {related} to {output}, "
                           "the template none")
    return THREE_STATE_ORDER, by_kind


def paths(cell_template, written):
    """Specify paths of one cell: the template's arcs with their written table entries."""
    cell = cell_template.name
    if cell not in written:
        raise VerilogError(f"{cell}: not in the written Liberty file")
    arcs = written[cell]
    found = []
    for pin in cell_template.outputs():
        by_related = {}
        for timing in pin.timing:
            by_related.setdefault(timing.related_pin, []).append(timing)
        for related, timings in by_related.items():
            combinational = [t for t in timings if t.timing_type == "combinational"]
            for timing in combinational:
                found.append(_path(cell, pin.name, related, TWO_STATE_ORDER, {"combinational": timing}, arcs,
                                   timing.sdf_cond if timing.when else None, timing.when))
            if any(t.timing_type in (ENABLE, DISABLE) for t in timings):
                order, three_state = three_state_order(cell, pin.name, related, timings, arcs)
                path = _path(cell, pin.name, related, order, three_state, arcs, None, None)
                path.enable_only = order is ENABLE_ORDER
                found.append(path)
    return found


def _path(cell, output, related, order, timings, arcs, sdf_cond, when):
    where = f"{cell} {related}-{output}" + (f" when {when}" if when else "")
    if when and not sdf_cond:
        raise VerilogError(f"{where}: a when arc without sdf_cond has no Verilog condition")
    delays = []
    for transition, kind, name in order:
        timing = timings[kind]
        key = (related, output, kind, timing.when or "")
        if key not in arcs:
            raise VerilogError(f"{where}: the written file has no {kind} arc")
        load = shipped_load(timing, name, where)
        value = entry(arcs[key], name, load, f"{where} {kind}")
        delays.append((transition, value, f"{kind} {name} at {SLEW} ns, {number(load)} pF"))
    return SpecifyPath(source=related, output=output, condition=condition(sdf_cond) if sdf_cond else None,
                       delays=tuple(delays))


# ----------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------

def verilog_expression(function):
    try:
        tree = Expression(function).tree
    except ExpressionError as error:
        raise VerilogError(f"function {function!r}: {error}")

    def render(node, top=False):
        kind = node[0]
        if kind == "pin":
            return node[1]
        if kind == "const":
            return f"1'b{node[1]}"
        if kind == "not":
            inner = render(node[1])
            return f"~{inner}" if node[1][0] in ("pin", "const") else f"~({render(node[1], True)})"
        joined = {"and": " & ", "or": " | ", "xor": " ^ "}[kind].join(render(term) for term in node[1])
        return joined if top else f"({joined})"

    return render(tree, True)


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def module_head(module, description, notes, directives, ports):
    """Banner, directives and port declarations of a written module; ports are (direction, name)."""
    lines = ["// " + "-" * 70, f"// {module}.v", f"// {description}", "// " + "-" * 70,
             *(f"// {note}" for note in notes), "", *directives,
             f"module {module} ({', '.join(name for _, name in ports)});"]
    lines += [f"  {direction:6s} {name};" for direction, name in ports]
    return lines + [""]


def render_model(cell_template, specify, corner, liberty_name, run):
    name = cell_template.name
    inputs = cell_template.inputs()
    ports = [("output", p.name) for p in cell_template.outputs()] + [("input", pin) for pin in inputs]
    lines = module_head(name, f"Verilog model of {name} at {corner}",
                        [f"Delays are entries of {liberty_name}, run {run},",
                         f"at {SLEW} ns input slew and the third shipped external load of each arc."],
                        ["`timescale 1ns/1ps", "`celldefine"], ports)

    for pin in cell_template.outputs():
        data = verilog_expression(pin.function)
        if pin.three_state:
            off = verilog_expression(pin.three_state)
            if data not in inputs:
                lines.append(f"  wire {pin.name}_data = {data};")
                data = f"{pin.name}_data"
            if off not in inputs:
                lines.append(f"  wire {pin.name}_off = {off};")
                off = f"{pin.name}_off"
            lines.append(f"  bufif0 ({pin.name}, {data}, {off});")
        else:
            lines.append(f"  assign {pin.name} = {data};")

    lines += ["", "  specify"]
    statements = [f"{path.label()} = ({', '.join(number(value) for _, value, _ in path.delays)});"
                  for path in specify]
    width = max((len(statement) for statement in statements), default=0)
    for path, statement in zip(specify, statements):
        if path.enable_only:
            lines += [f"    // This corner's Liberty file has no disable arc from {path.source} to {path.output},",
                      "    // so this path gives its enable delays alone, z1 and z0. With two values",
                      "    // Verilog gives 0z the first and 1z the second (IEEE 1364-2005, 14.3.1,",
                      "    // Table 14-3), and those two delays are not table entries."]
        transitions = ",".join(transition for transition, _, _ in path.delays)
        lines.append(f"    {statement:{width}s}  // {transitions}")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def model_path(folder, cell):
    return Path(folder) / f"{cell}.v"


def write_models(folder, template, cells, liberty_path, corner, run):
    """One model per written cell, each read back and matched; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.v"):
        stale.unlink()
    written = written_tables(liberty_path)
    models = []
    for cell in cells:
        cell_template = template.cell(cell)
        specify = paths(cell_template, written)
        path = model_path(folder, cell)
        write_atomic(path, render_model(cell_template, specify, corner, Path(liberty_path).name, run))
        check_model(path, specify)
        models.append(path)
    return models


# ----------------------------------------------------------------------
# Parse-back
# ----------------------------------------------------------------------

STATEMENT = re.compile(r"^(?:if\s*\((?P<condition>.*)\)\s*)?"
                       r"\(\s*(?P<source>[A-Za-z_]\w*)\s*=>\s*(?P<output>[A-Za-z_]\w*)\s*\)"
                       r"\s*=\s*\((?P<delays>[^()]*)\)$", re.S)
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")


def specify_block(source, where):
    source = re.sub(r"//[^\n]*", "", source)
    source = re.sub(r"/\*.*?\*/", "", source, flags=re.S)
    blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", source, re.S)
    if len(blocks) != 1:
        raise VerilogError(f"{where}: {len(blocks)} specify blocks, not one")
    if len(re.findall(r"\bspecify\b", source)) != 1:
        raise VerilogError(f"{where}: an unclosed specify block")
    return blocks[0]


def parse_specify(source, where):
    """Paths of a model's specify block; any statement that is not a simple path fails."""
    body = specify_block(source, where)
    statements = body.split(";")
    if statements[-1].strip():
        raise VerilogError(f"{where}: unterminated specify statement {statements[-1].strip()!r}")
    found = {}
    for statement in statements[:-1]:
        statement = " ".join(statement.split())
        match = STATEMENT.match(statement)
        if not match:
            raise VerilogError(f"{where}: cannot read specify statement {statement!r}")
        words = [word.strip() for word in match["delays"].split(",")]
        if not all(NUMBER.match(word) for word in words):
            raise VerilogError(f"{where}: delays of {statement!r} are not numbers")
        cond = condition(match["condition"]) if match["condition"] is not None else None
        path = SpecifyPath(source=match["source"], output=match["output"], condition=cond,
                           delays=tuple(float(word) for word in words))
        if path.key() in found:
            raise VerilogError(f"{where}: path {path.label()} is given twice")
        found[path.key()] = path
    return found


def check_model(path, expected):
    """Every specify delay of a model file against its table entry."""
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise VerilogError(f"{path}: {error.strerror}")
    found = parse_specify(source, path.name)
    wanted = {p.key(): p for p in expected}
    missing = [wanted[k].label() for k in wanted if k not in found]
    extra = [found[k].label() for k in found if k not in wanted]
    if missing or extra:
        raise VerilogError(f"{path.name}: paths missing {missing}, paths not in the Liberty file {extra}")
    for key, want in wanted.items():
        have = found[key].delays
        if len(have) != len(want.delays):
            raise VerilogError(f"{path.name}: {want.label()} has {len(have)} delays, not {len(want.delays)}")
        for value, (transition, table, origin) in zip(have, want.delays):
            if abs(value - table) > DELAY_MATCH:
                raise VerilogError(f"{path.name}: {want.label()} {transition} is {value:.6g} ns, "
                                   f"its table entry ({origin}) {table:.6g} ns")
    return len(wanted)
