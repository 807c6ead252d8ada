# ----------------------------------------------------------------------
# sdf.py
# SDF from OpenSTA, rewritten, read back and matched
# ----------------------------------------------------------------------

import re
import time
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from ..liberty.function import Expression, ExpressionError, assignments
from ..liberty.lookup import VARIABLES, TableLookupError, bilinear
from ..liberty.reader import numbers, parse_file, table_rows, template_axes, text
from . import sta
from .netlist import NetlistError, read_mapped

WRITE  = sta.SCRIPTS / "sdf.tcl"
READ   = sta.SCRIPTS / "read_sdf.tcl"
SDC    = sta.SCRIPTS / "sample.sdc"

# R8: decimals of write_sdf and report_dcalc, in ns
DIGITS = 6

# R8: half of the printed number's last digit, plus this floor
FLOOR_NS = 0.05e-3

SHOWN = 8                       # problems named in a failure message


class SdfError(Exception):
    pass


class SdfMismatch(SdfError):
    """The files were read, and some values or arcs do not match."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


# ----------------------------------------------------------------------
# Transitions and units
# ----------------------------------------------------------------------
# SDF transitions of a delay list, IEEE 1364 14.3.1, and how each is
# filled from a list of one, two or three values. A plain-port IOPATH
# gives one value per output transition, so it stands for every arc of
# its edge that ends in that transition, whatever the input edge. A
# posedge or negedge IOPATH stands only for the arcs of that input edge.

TRANSITIONS = ("01", "10", "0z", "z1", "1z", "z0")
THREE_STATE = ("0z", "z1", "1z", "z0")
FILL = {1: (0, 0, 0, 0, 0, 0),
        2: (0, 1, 0, 0, 1, 1),
        3: (0, 1, 2, 0, 2, 1),
        6: (0, 1, 2, 3, 4, 5)}

# OpenSTA role -> Liberty timing_type
ROLES = {"combinational":    "combinational",
         "tristate enable":  "three_state_enable",
         "tristate disable": "three_state_disable"}

# report_dcalc's output transition -> SDF transition and Liberty table.
# A disable arc's cell_rise is 0 to Z and its cell_fall 1 to Z.
OUTPUT_EDGES = {"^":  ("01", "cell_rise"),
                "v":  ("10", "cell_fall"),
                "Z1": ("z1", "cell_rise"),
                "Z0": ("z0", "cell_fall"),
                "0Z": ("0z", "cell_rise"),
                "1Z": ("1z", "cell_fall")}

# SDF port edge -> report_dcalc input edge
EDGE_WORDS = {"posedge": "^", "negedge": "v"}

TIME_UNITS = {"us": 1e3, "ns": 1.0, "ps": 1e-3}
NUM        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER     = re.compile(rf"^{NUM}$")


def unit_ns(value, where):
    """A time unit such as 1ns or 100 ps in ns."""
    match = re.fullmatch(r"\s*(1|10|100)(?:\.0*)?\s*(us|ns|ps)\s*", value)
    if not match:
        raise SdfError(f"{where}: time unit {value!r} is not 1, 10 or 100 us, ns or ps")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def limit(place_ns):
    """Tolerance of a printed number whose last digit is place_ns (R8)."""
    return place_ns / 2 + FLOOR_NS


def printed(word, where):
    """Value of a printed number and the place of its last digit."""
    if not NUMBER.match(word):
        raise SdfError(f"{where}: {word!r} is not a number")
    number = Decimal(word)
    return float(number), 10.0 ** number.as_tuple().exponent


def condition_key(cond):
    """An SDF condition as OpenSTA matches it, blanks ignored."""
    return re.sub(r"\s+", "", cond or "")


def same_condition(first, second):
    """Two when expressions, either empty, with the same truth table."""
    if not first or not second:
        return not first and not second
    try:
        one, two = Expression(first), Expression(second)
    except ExpressionError as error:
        raise SdfError(f"when {first!r} or {second!r}: {error}")
    pins = sorted(set(one.pins()) | set(two.pins()))
    return all(one(values) == two(values) for values in assignments(pins))


# ----------------------------------------------------------------------
# SDF reader
# ----------------------------------------------------------------------

TOKEN  = re.compile(r'(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<unclosed>/\*)|(?P<open>\()|(?P<close>\))|(?P<quoted>"[^"]*")|'
                    r'(?P<word>(?:\\.|[^\s()"\\])+)', re.S)
BLANKS = re.compile(r"\s*")

HEADER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER",
          "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE")


@dataclass
class Group:
    line:  int
    items: list                 # Word or Group
    start: int = 0              # offset of its ( in the source
    end:   int = 0              # offset after its )

    def keyword(self):
        first = self.items[0] if self.items else None
        return first.text if isinstance(first, Word) else None


@dataclass
class Word:
    line: int
    text: str


@dataclass
class Value:
    """One rvalue of a delay list in ns, each with the place of its last digit; None where not given."""
    minimum:       float | None
    maximum:       float | None
    minimum_place: float | None = None
    maximum_place: float | None = None

    def of(self, analysis):
        return (self.minimum, self.minimum_place) if analysis == "min" else (self.maximum, self.maximum_place)


@dataclass
class Iopath:
    line:     int
    instance: str
    cell:     str
    edge:     str                # posedge or negedge, "" for either
    source:   str
    output:   str
    cond:     str                # as written, "" without COND
    values:   dict               # SDF transition -> Value or None
    group:    Group | None = None  # the IOPATH group as written

    def key(self):
        return (self.instance, self.edge, self.source, self.output, condition_key(self.cond))

    def pins(self):
        """Instance, pins and COND: the arcs this IOPATH may stand for, by any edge."""
        return (self.instance, self.source, self.output, condition_key(self.cond))

    def label(self):
        cond = f"COND {self.cond} " if self.cond else ""
        source = f"({self.edge} {self.source})" if self.edge else self.source
        return f"{self.instance} {cond}IOPATH {source} {self.output}"


@dataclass
class Sdf:
    path:          str
    header:        dict
    timescale:     float         # ns per SDF unit
    divider:       str
    iopaths:       dict          # key -> Iopath
    interconnects: int = 0
    body:          int = 0       # offset of the first CELL
    blocks:        list = field(default_factory=list)   # per ABSOLUTE, its entries in order: (Group, Iopath or None)


def _tree(source, where):
    stack, position, counted, line = [Group(0, [])], 0, 0, 1
    while True:
        position = BLANKS.match(source, position).end()
        if position == len(source):
            break
        line += source.count("\n", counted, position)
        counted = position
        match = TOKEN.match(source, position)
        if not match:
            raise SdfError(f"{where}: line {line}: cannot read {source[position:position + 40]!r}")
        kind = match.lastgroup
        if kind == "unclosed":
            raise SdfError(f"{where}: line {line}: a comment is never closed")
        if kind == "open":
            group = Group(line, [], start=position)
            stack[-1].items.append(group)
            stack.append(group)
        elif kind == "close":
            if len(stack) == 1:
                raise SdfError(f"{where}: line {line}: a ')' closes nothing")
            stack.pop().end = match.end()
        elif kind != "comment":
            stack[-1].items.append(Word(line, match.group(kind)))
        position = match.end()
    if len(stack) != 1:
        raise SdfError(f"{where}: the group opened on line {stack[-1].line} is never closed")
    top = stack[0].items
    if len(top) != 1 or not isinstance(top[0], Group) or top[0].keyword() != "DELAYFILE":
        raise SdfError(f"{where}: not one DELAYFILE group")
    return top[0]


def unescape(name, divider):
    """SDF identifier as OpenSTA names it: escapes dropped, divider as /."""
    out, index = [], 0
    while index < len(name):
        char = name[index]
        if char == "\\" and index + 1 < len(name):
            out.append(name[index + 1])
            index += 2
            continue
        out.append("/" if char == divider else char)
        index += 1
    return "".join(out)


def _words(group, where, count=None):
    words = group.items[1:]
    if any(not isinstance(item, Word) for item in words) or (count is not None and len(words) != count):
        raise SdfError(f"{where}: line {group.line}: cannot read ({group.keyword()} ...)")
    return [item.text for item in words]


def _value(group, timescale, where):
    if group.items and not isinstance(group.items[0], Word):
        raise SdfError(f"{where}: line {group.line}: a delay value holds a group")
    if len(group.items) > 1:
        raise SdfError(f"{where}: line {group.line}: cannot read delay value "
                       f"({' '.join(item.text for item in group.items)})")
    if not group.items:
        return None
    parts = group.items[0].text.split(":")
    if len(parts) not in (1, 3):
        raise SdfError(f"{where}: line {group.line}: {group.items[0].text!r} is not a number or a triple")
    read = [printed(part, f"{where}: line {group.line}") if part else None for part in parts]
    if len(read) == 1:
        read = read * 3
    minimum, typical, maximum = read
    # OpenSTA writes min::max without -include_typ; a typ value has no
    # analysis to be matched against
    if len(parts) == 3 and typical is not None:
        raise SdfError(f"{where}: line {group.line}: triple {group.items[0].text!r} gives a typ value, "
                       "which is not matched")
    if minimum is None and maximum is None:
        return None
    return Value(minimum=minimum[0] * timescale if minimum else None,
                 maximum=maximum[0] * timescale if maximum else None,
                 minimum_place=minimum[1] * timescale if minimum else None,
                 maximum_place=maximum[1] * timescale if maximum else None)


def _values(groups, timescale, where, line):
    if len(groups) not in FILL:
        raise SdfError(f"{where}: line {line}: {len(groups)} delay values, not 1, 2, 3 or 6")
    listed = [_value(group, timescale, where) for group in groups]
    return {transition: listed[index] for transition, index in zip(TRANSITIONS, FILL[len(groups)])}


def _condition(items):
    parts = []
    for item in items:
        parts.append(item.text if isinstance(item, Word) else "(" + _condition(item.items) + ")")
    return " ".join(parts)


def parse_sdf(source, where="SDF"):
    """IOPATHs of an SDF file, keyed by instance, pins and COND; anything else it does not read fails."""
    delayfile = _tree(source, where)
    header, cells = {}, []
    for item in delayfile.items[1:]:
        if not isinstance(item, Group):
            raise SdfError(f"{where}: line {item.line}: {item.text!r} outside a group")
        keyword = item.keyword()
        if keyword == "CELL":
            cells.append(item)
        elif keyword in HEADER and not cells:
            if keyword in header:
                raise SdfError(f"{where}: line {item.line}: {keyword} given twice")
            header[keyword] = " ".join(_words(item, where))
        else:
            raise SdfError(f"{where}: line {item.line}: ({keyword} ...) is not read")
    for keyword in ("TIMESCALE", "DIVIDER"):
        if keyword not in header:
            raise SdfError(f"{where}: no {keyword}")
    timescale = unit_ns(header["TIMESCALE"], f"{where} TIMESCALE")
    divider = header["DIVIDER"]
    if divider not in ("/", "."):
        raise SdfError(f"{where}: DIVIDER {divider!r} is not / or .")

    sdf = Sdf(path=where, header=header, timescale=timescale, divider=divider, iopaths={},
              body=cells[0].start if cells else delayfile.end - 1)
    for cell in cells:
        _cell(cell, sdf, where)
    return sdf


def _cell(cell, sdf, where):
    celltype, instance, delays = None, None, []
    for item in cell.items[1:]:
        keyword = item.keyword() if isinstance(item, Group) else None
        if keyword == "CELLTYPE" and celltype is None:
            (word,) = _words(item, where, 1)
            if not (word.startswith('"') and word.endswith('"')):
                raise SdfError(f"{where}: line {item.line}: CELLTYPE {word} is not a quoted name")
            celltype = word[1:-1]
        elif keyword == "INSTANCE" and instance is None and celltype is not None:
            words = _words(item, where)
            if len(words) > 1:
                raise SdfError(f"{where}: line {item.line}: cannot read INSTANCE {' '.join(words)}")
            instance = unescape(words[0], sdf.divider) if words else ""
        elif keyword == "DELAY" and instance is not None:
            delays.append(item)
        else:
            what = f"({keyword} ...)" if keyword else repr(getattr(item, "text", item))
            raise SdfError(f"{where}: line {item.line}: {what} in CELL is not read")
    if instance is None:
        raise SdfError(f"{where}: line {cell.line}: CELL without CELLTYPE and INSTANCE")

    for delay in delays:
        for block in delay.items[1:]:
            if not isinstance(block, Group) or block.keyword() != "ABSOLUTE":
                raise SdfError(f"{where}: line {block.line}: only ABSOLUTE delays are read")
            sdf.blocks.append([(entry, _entry(entry, celltype, instance, sdf, where))
                               for entry in block.items[1:]])


def _port(item, sdf, where, line):
    """An IOPATH input port, plain or with an edge, as (edge, name)."""
    if isinstance(item, Word):
        return "", unescape(item.text, sdf.divider)
    if item.keyword() in EDGE_WORDS and len(item.items) == 2 and isinstance(item.items[1], Word):
        return item.keyword(), unescape(item.items[1].text, sdf.divider)
    raise SdfError(f"{where}: line {line}: IOPATH input port is neither a name nor a posedge or negedge of one")


def _entry(entry, celltype, instance, sdf, where):
    """One IOPATH read into sdf.iopaths, or None for an INTERCONNECT."""
    keyword = entry.keyword() if isinstance(entry, Group) else None
    if keyword == "INTERCONNECT":
        _interconnect(entry, sdf, where)
        return None
    cond, group = "", entry
    if keyword == "COND":
        inner = entry.items[1:]
        if len(inner) < 2 or not isinstance(inner[-1], Group) or inner[-1].keyword() != "IOPATH":
            raise SdfError(f"{where}: line {entry.line}: COND without a condition and one IOPATH")
        if any(isinstance(item, Word) and item.text.startswith('"') for item in inner[:-1]):
            raise SdfError(f"{where}: line {entry.line}: a named COND is not read")
        cond = _condition(inner[:-1])
        group = inner[-1]
        keyword = "IOPATH"
    if keyword != "IOPATH":
        what = f"({keyword} ...)" if keyword else repr(getattr(entry, "text", entry))
        raise SdfError(f"{where}: line {entry.line}: {what} is not read")
    if instance == "":
        raise SdfError(f"{where}: line {entry.line}: IOPATH in the top cell")

    ports = group.items[1:3]
    if len(ports) != 2 or not isinstance(ports[1], Word):
        raise SdfError(f"{where}: line {group.line}: IOPATH without an input and an output port name")
    edge, source = _port(ports[0], sdf, where, group.line)
    path = Iopath(line=group.line, instance=instance, cell=celltype, edge=edge, source=source,
                  output=unescape(ports[1].text, sdf.divider), cond=cond, values={}, group=group)
    groups = group.items[3:]
    if not all(isinstance(item, Group) for item in groups):
        raise SdfError(f"{where}: line {group.line}: IOPATH values are not all in parentheses")
    path.values = _values(groups, sdf.timescale, where, group.line)
    if path.key() in sdf.iopaths:
        first = sdf.iopaths[path.key()]
        raise SdfError(f"{where}: line {group.line}: {path.label()} is given twice (first on line {first.line}); "
                       "without a COND each, read_sdf would annotate both arcs with the later one (R7)")
    others = ("posedge", "negedge") if not edge else ("",)
    other = next((sdf.iopaths[key] for key in ((instance, word) + path.key()[2:] for word in others)
                  if key in sdf.iopaths), None)
    if other is not None:
        raise SdfError(f"{where}: line {group.line}: {path.label()} and {other.label()} (line {other.line}) "
                       "both stand for the same arcs, and read_sdf would keep the later one")
    sdf.iopaths[path.key()] = path
    return path


def _interconnect(entry, sdf, where):
    # A netlist without parasitics has no wire delay, so every
    # INTERCONNECT of such a netlist must read zero
    words = [item for item in entry.items[1:3] if isinstance(item, Word)]
    groups = entry.items[3:]
    if len(words) != 2 or not groups or not all(isinstance(group, Group) for group in groups):
        raise SdfError(f"{where}: line {entry.line}: cannot read INTERCONNECT")
    for value in _values(groups, sdf.timescale, where, entry.line).values():
        for figure in (value.minimum, value.maximum) if value else ():
            if figure is not None and figure != 0:
                raise SdfError(f"{where}: line {entry.line}: INTERCONNECT {words[0].text} {words[1].text} "
                               f"has {figure:.6g} ns, and the netlist has no parasitics")
    sdf.interconnects += 1


def load_sdf(path):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise SdfError(f"{path}: {error.strerror}")
    return parse_sdf(source, path.name)


# ----------------------------------------------------------------------
# report_dcalc of every edge
# ----------------------------------------------------------------------
# sta/arcs.tcl names each edge on an Edge line, then prints OpenSTA's
# report_dcalc of that edge. Each line must be one of the forms below.

EDGE_LINE  = re.compile(r"^Edge:\t(?P<instance>[^\t]+)\t(?P<source>[^\t]+)\t(?P<output>[^\t]+)\t"
                        r"(?P<role>[^\t]+)\t(?P<cond>[^\t]*)\t(?P<analysis>min|max)$")
EDGES_LINE = re.compile(r"^Edges: (\d+)$")
ARC_LINE   = re.compile(r"^(\S+) ([\^v]) -> (\S+) (\^|v|Z1|Z0|0Z|1Z)$")
FIGURE     = re.compile(r"^(?:-------|\|)?\s*(input_net_transition|total_output_net_capacitance|Table value|"
                        r"PVT scale factor|Delay|Slew|Driver waveform slew|Annotated value)\s*=\s*(\S+)$")
SECTION    = re.compile(r"^(Library|Cell|Arc sense|Arc type): (.+)$")
TABLE_AXIS = re.compile(rf"^\|(?:\s+{NUM})+\s*$")
TABLE_RULE = re.compile(r"^v\s+-+$")
TABLE_ROW  = re.compile(rf"^{NUM}\s+\|(?:\s+{NUM})+\s*$")
PVT        = re.compile(rf"^P = {NUM} V = {NUM} T = {NUM}$")
SEPARATOR  = re.compile(r"^\.{10,}$")


@dataclass
class Arc:
    source_edge: str            # ^ or v
    output_edge: str            # ^ v Z1 Z0 0Z 1Z
    slew:        float | None = None
    load:        float | None = None
    delay:       float | None = None
    place:       float | None = None     # last digit of Delay, library units
    annotated:   float | None = None
    annotated_place: float | None = None

    def label(self, source, output):
        return f"{source} {self.source_edge} -> {output} {self.output_edge}"


@dataclass
class Edge:
    instance: str
    source:   str
    output:   str
    role:     str
    cond:     str                # OpenSTA's when text, "" for none
    cell:     str = ""
    arcs:     dict = field(default_factory=dict)   # (analysis, source edge, output edge) -> Arc

    def key(self):
        return (self.instance, self.source, self.output, self.role, self.cond)

    def label(self):
        when = f" when {self.cond}" if self.cond else ""
        return f"{self.instance} {self.source} -> {self.output} {self.role}{when}"


@dataclass
class Dcalc:
    edges:  dict                 # key -> Edge
    listed: int                  # the Edges line
    head:   list                 # lines before the first Edge line


def dcalc_edges(source, where):
    """Every edge and arc of an arcs.tcl listing; a line of any other form fails."""
    lines = source.splitlines()
    first = next((i for i, line in enumerate(lines) if line.startswith("Edge:")), None)
    if first is None:
        raise SdfError(f"{where}: no Edge line")
    found, listed = {}, None
    edge, arc, analysis = None, None, None
    for number, line in enumerate(lines[first:], start=first + 1):
        stripped = line.strip()
        place = f"{where}: line {number}"
        if listed is not None:
            if stripped:
                raise SdfError(f"{place}: {stripped!r} after the Edges line")
            continue
        match = EDGE_LINE.match(line)
        if match:
            key = (match["instance"], match["source"], match["output"], match["role"], match["cond"])
            edge = found.setdefault(key, Edge(*key))
            analysis, arc = match["analysis"], None
            continue
        match = EDGES_LINE.match(stripped)
        if match:
            listed = int(match.group(1))
            continue
        if not stripped or SEPARATOR.match(stripped) or TABLE_AXIS.match(stripped) or \
                TABLE_RULE.match(stripped) or TABLE_ROW.match(stripped) or PVT.match(stripped):
            continue
        match = SECTION.match(stripped)
        if match:
            _section(edge, match.group(1), match.group(2), place)
            continue
        match = ARC_LINE.match(stripped)
        if match:
            if edge is None or (match.group(1), match.group(3)) != (edge.source, edge.output):
                raise SdfError(f"{place}: arc {stripped!r} is not of the edge named before it")
            arc = Arc(source_edge=match.group(2), output_edge=match.group(4))
            key = (analysis, arc.source_edge, arc.output_edge)
            if key in edge.arcs:
                raise SdfError(f"{place}: {edge.label()} {analysis} arc {stripped} is listed twice")
            edge.arcs[key] = arc
            continue
        match = FIGURE.match(stripped)
        if match and arc is not None:
            _figure(arc, match.group(1), match.group(2), place)
            continue
        raise SdfError(f"{place}: cannot read {stripped!r}")

    if listed is None:
        raise SdfError(f"{where}: the listing stops before its Edges line")
    if listed != len(found):
        raise SdfError(f"{where}: {len(found)} edges read, the Edges line counts {listed}")
    for edge in found.values():
        if not edge.cell:
            raise SdfError(f"{where}: {edge.label()} has no report_dcalc section")
        for (analysis, _, _), arc in edge.arcs.items():
            if arc.delay is None or arc.slew is None or arc.load is None:
                raise SdfError(f"{where}: {edge.label()} {analysis} {arc.label(edge.source, edge.output)} "
                               "has no Delay with its slew and load")
        arcs = {analysis: {key[1:] for key in edge.arcs if key[0] == analysis} for analysis in ("max", "min")}
        if not arcs["max"] or arcs["max"] != arcs["min"]:
            raise SdfError(f"{where}: {edge.label()} lists other arcs in max than in min analysis")
    return Dcalc(edges=found, listed=listed, head=lines[:first])


def _section(edge, name, value, place):
    if edge is None:
        raise SdfError(f"{place}: {name} before any Edge line")
    if name == "Cell":
        if edge.cell and edge.cell != value:
            raise SdfError(f"{place}: {edge.label()} is of cell {edge.cell} and {value}")
        edge.cell = value
    elif name == "Arc type" and value != edge.role:
        raise SdfError(f"{place}: arc type {value!r} under the edge of role {edge.role!r}")


def _figure(arc, name, word, place):
    value, digit = printed(word, place)
    if name == "input_net_transition" and arc.delay is None:
        arc.slew = value
    elif name == "total_output_net_capacitance" and arc.delay is None:
        arc.load = value
    elif name == "Delay":
        if arc.delay is not None:
            raise SdfError(f"{place}: a second Delay for one arc")
        arc.delay, arc.place = value, digit
    elif name == "Annotated value":
        if arc.annotated is not None:
            raise SdfError(f"{place}: a second Annotated value for one arc")
        arc.annotated, arc.annotated_place = value, digit


# ----------------------------------------------------------------------
# report_annotated_delay
# ----------------------------------------------------------------------

SUMMARY_ROW = re.compile(r"^(?:(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)"
                         r"\s+)?(\d+)\s+(\d+)\s+(\d+)$")


def annotation_summary(lines, where):
    """Rows of report_annotated_delay (name -> total, annotated, not) and its unannotated arcs."""
    rows, missing, listing = {}, [], False
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or stripped == "Not" or \
                re.fullmatch(r"Delay type\s+Total\s+Annotated\s+Annotated", stripped):
            continue
        if stripped == "Unannotated Arcs":
            listing = True
            continue
        match = SUMMARY_ROW.match(stripped)
        if match and not listing:
            name = match.group(1) or "total"
            total, annotated, unannotated = (int(match.group(i)) for i in (2, 3, 4))
            if total != annotated + unannotated:
                raise SdfError(f"{where}: line {number}: {name} {total} is not {annotated} + {unannotated}")
            rows[name] = (total, annotated, unannotated)
            continue
        if listing:
            missing.append(" ".join(stripped.split()))
            continue
        raise SdfError(f"{where}: line {number}: cannot read {stripped!r}")
    for name in ("cell arcs", "total"):
        if name not in rows:
            raise SdfError(f"{where}: report_annotated_delay has no {name} row")
    return rows, missing


# ----------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------
# Read from the written file itself, with its index_2 as OpenSTA reads
# it: a three-state output's load axis is the total net capacitance.

@dataclass
class Timing:
    related:     str
    output:      str
    timing_type: str
    when:        str
    sdf_cond:    str
    tables:      dict            # cell_rise and cell_fall -> (index_1, index_2, rows)


@dataclass
class Library:
    path:       str
    time_unit:  float            # ns
    cells:      dict             # cell -> list of Timing


def liberty_tables(liberty_path):
    path = Path(liberty_path)
    library = parse_file(path, SdfError)
    unit = library.get("time_unit")
    if unit is None:
        raise SdfError(f"{path}: no time_unit")
    variables = template_axes(library)

    cells = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        timings = cells.setdefault(name, [])
        for pin in cell.get_groups("pin"):
            output = text(pin.args[0])
            for group in pin.get_groups("timing"):
                timings.append(_timing(group, name, output, variables, path))
    return Library(path=str(path), time_unit=unit_ns(text(unit), f"{path} time_unit"), cells=cells)


def _timing(group, cell, output, variables, path):
    def attribute(name):
        value = group.get(name)
        return text(value) if value is not None else ""

    timing = Timing(related=attribute("related_pin"), output=output,
                    timing_type=attribute("timing_type") or "combinational",
                    when=attribute("when"), sdf_cond=attribute("sdf_cond"), tables={})
    where = f"{path.name}: {cell} {timing.related} -> {output} {timing.timing_type}"
    for table in group.groups:
        if table.group_name not in ("cell_rise", "cell_fall"):
            continue
        template = text(table.args[0]) if table.args else ""
        if variables.get(template) != VARIABLES:
            raise SdfError(f"{where}: {table.group_name} template {template!r} is not a table of "
                           f"{VARIABLES[0]} and {VARIABLES[1]}")
        if table.get("index_1") is None or table.get("index_2") is None:
            raise SdfError(f"{where}: {table.group_name} without its own index_1 and index_2")
        timing.tables[table.group_name] = (numbers(table.get("index_1")), numbers(table.get("index_2")),
                                           table_rows(table))
    return timing


def timing_of(library, edge):
    """The one Liberty timing group of an OpenSTA edge."""
    if edge.role not in ROLES:
        raise SdfError(f"{edge.label()}: role {edge.role!r} is not matched")
    if edge.cell not in library.cells:
        raise SdfError(f"{edge.label()}: cell {edge.cell} is not in {Path(library.path).name}")
    found = [t for t in library.cells[edge.cell]
             if edge.source in t.related.split() and t.output == edge.output and t.timing_type == ROLES[edge.role]
             and same_condition(t.when, edge.cond)]
    if len(found) != 1:
        raise SdfError(f"{edge.label()}: {len(found)} timing groups of {edge.cell} in "
                       f"{Path(library.path).name}, not one")
    return found[0]


# ----------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------
# An IOPATH with a COND stands for the when arc whose sdf_cond reads the
# same, blanks ignored. One without stands for the arcs without
# sdf_cond: the default arc, or the enable and disable arcs of a
# three-state output. A posedge or negedge IOPATH stands only for the
# arcs of that input edge. Its 01 and 10 values are the cell_rise and
# cell_fall of a combinational arc, z1 and z0 those of the enable arc,
# and 0z and 1z those of the disable arc. The first value of a triple is
# matched to report_dcalc -min and the last to -max. Every arc must have
# an IOPATH, and no IOPATH without COND may follow a COND IOPATH of its
# pins, which read_sdf would let overwrite the when arc.
#
# Three figures are taken: each IOPATH value against the delay of every
# arc it stands for, each report_dcalc delay against a bilinear lookup
# of its table at OpenSTA's slew and total load, and each value that
# read_sdf annotated against the delay of its own arc. Every arc must be
# annotated.

@dataclass
class Worst:
    """The difference of greatest magnitude offered, in ns, and where."""
    difference: float | None = None
    where:      str = "none"

    def offer(self, difference, where):
        if self.difference is None or abs(difference) > abs(self.difference):
            self.difference, self.where = difference, where

    def ps(self):
        return None if self.difference is None else self.difference * 1e3


@dataclass
class Problem:
    kind: str                    # sdf, order, annotation or lookup
    text: str


@dataclass
class Result:
    liberty:        str
    netlist:        str
    sdf:            str
    iopaths:        int = 0
    conditional:    int = 0
    interconnects:  int = 0
    edges:          int = 0
    arcs:           int = 0      # per analysis
    tolerance_ps:   float = 0.0  # greatest tolerance applied
    sdf_to_dcalc:   Worst = field(default_factory=Worst)
    dcalc_to_table: Worst = field(default_factory=Worst)
    annotated:      Worst = field(default_factory=Worst)
    opensta_sdf:    str = ""
    rewrite:        object = None   # Rewrite that made the SDF
    seconds:        dict = field(default_factory=dict)
    problems:       list = field(default_factory=list)

    def counts(self):
        found = {}
        for problem in self.problems:
            found[problem.kind] = found.get(problem.kind, 0) + 1
        return found

    def lines(self):
        def figure(worst):
            return "none" if worst.ps() is None else f"{worst.ps():+.4f} ps at {worst.where}"

        lines = [f"{self.iopaths} IOPATHs ({self.conditional} with COND), {self.interconnects} INTERCONNECTs, "
                 f"{self.edges} edges with {self.arcs} arcs",
                 f"worst SDF to report_dcalc      {figure(self.sdf_to_dcalc)}",
                 f"worst report_dcalc to table    {figure(self.dcalc_to_table)}",
                 f"worst read_sdf to report_dcalc {figure(self.annotated)}",
                 f"tolerance up to {self.tolerance_ps:.4f} ps"]
        if self.rewrite is not None:
            lines.append(f"rewritten from {Path(self.opensta_sdf).name}: {self.rewrite.summary()}")
        lines += ["OpenSTA " + ", ".join(f"{name} {seconds:.2f} s" for name, seconds in self.seconds.items())]
        counts = self.counts()
        if counts:
            lines.append("problems: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())))
        return lines


def _compare(result, worst, kind, value, place, reference, where):
    """One value against its reference, both in ns; a miss becomes a problem."""
    difference = value - reference
    tolerance = limit(place)
    result.tolerance_ps = max(result.tolerance_ps, tolerance * 1e3)
    worst.offer(difference, where)
    if abs(difference) > tolerance:
        result.problems.append(Problem(kind, f"{where}: {value:.7g} ns against {reference:.7g} ns, "
                                             f"{difference * 1e3:+.4f} ps, beyond {tolerance * 1e3:.4f} ps"))


def owners_of(written, library):
    """Report_dcalc edges by the instance, pins and COND of the IOPATHs that stand for them."""
    owners = {}
    for edge in written.edges.values():
        timing = timing_of(library, edge)
        if timing.when and not timing.sdf_cond:
            raise SdfError(f"{edge.label()}: a when arc without sdf_cond cannot be told apart in SDF (R7)")
        owners.setdefault((edge.instance, edge.source, edge.output, condition_key(timing.sdf_cond)), []).append(edge)
    return owners


def match(sdf, written, read, library, result):
    """Every IOPATH value, dcalc delay and read_sdf annotation against its counterpart."""
    unit = library.time_unit
    paths = sdf.iopaths
    result.iopaths = len(paths)
    result.conditional = sum(1 for path in paths.values() if path.cond)
    result.interconnects = sdf.interconnects
    result.edges = len(written.edges)
    result.arcs = sum(1 for edge in written.edges.values() for key in edge.arcs if key[0] == "max")
    owners = owners_of(written, library)

    # ---- IOPATH values against report_dcalc
    covered = set()
    for path in paths.values():
        if path.pins() not in owners:
            result.problems.append(Problem("sdf", f"{path.label()} (line {path.line}) has no arc in the netlist"))
            continue
        stands = 0
        for edge in owners[path.pins()]:
            if edge.cell != path.cell:
                result.problems.append(Problem("sdf", f"{path.label()}: CELLTYPE {path.cell}, "
                                                      f"the netlist has {edge.cell}"))
            for arc_key, arc in edge.arcs.items():
                analysis, source_edge, output_edge = arc_key
                if path.edge and EDGE_WORDS[path.edge] != source_edge:
                    continue
                stands += 1
                covered.add((edge.key(), arc_key))
                transition, _ = OUTPUT_EDGES[output_edge]
                value = path.values[transition]
                figure, place = (None, None) if value is None else value.of(analysis)
                where = f"{path.label()} {transition} {analysis} for {arc.label(edge.source, edge.output)}"
                if figure is None:
                    result.problems.append(Problem("sdf", f"{where}: the SDF gives no value"))
                    continue
                _compare(result, result.sdf_to_dcalc, "sdf", figure, place, arc.delay * unit, where)
        if not stands:
            result.problems.append(Problem("sdf", f"{path.label()} (line {path.line}) stands for no arc of "
                                                  f"its pins"))
    for edges in owners.values():
        for edge in edges:
            left = [arc.label(edge.source, edge.output) for key, arc in edge.arcs.items()
                    if key[0] == "max" and (edge.key(), key) not in covered]
            if left and len(left) == sum(1 for key in edge.arcs if key[0] == "max"):
                result.problems.append(Problem("sdf", f"{edge.label()}: no IOPATH in the SDF"))
            elif left:
                result.problems.append(Problem("sdf", f"{edge.label()}: no IOPATH for {', '.join(left)}"))

    # ---- IOPATHs without COND after a COND one, in read_sdf's order
    conditional = {}
    for path in sorted(paths.values(), key=lambda path: path.line):
        pins = (path.instance, path.source, path.output)
        if path.cond:
            conditional.setdefault(pins, path)
        elif pins in conditional:
            first = conditional[pins]
            result.problems.append(Problem("order", f"{path.label()} (line {path.line}) follows {first.label()} "
                                                    f"(line {first.line}), and read_sdf applies it to that when "
                                                    "arc too"))

    # ---- report_dcalc against the Liberty table
    for edge in written.edges.values():
        timing = timing_of(library, edge)
        for (analysis, _, output_edge), arc in edge.arcs.items():
            name = OUTPUT_EDGES[output_edge][1]
            where = f"{edge.label()} {analysis} {arc.label(edge.source, edge.output)} {name}"
            if name not in timing.tables:
                result.problems.append(Problem("lookup", f"{where}: the Liberty group has no {name}"))
                continue
            try:
                lookup = bilinear(*timing.tables[name], arc.slew, arc.load)
            except TableLookupError as error:
                raise SdfError(f"{where}: {error}")
            _compare(result, result.dcalc_to_table, "lookup", arc.delay * unit, arc.place * unit,
                     lookup.value * unit, where)

    # ---- read_sdf annotation against report_dcalc
    if set(read.edges) != set(written.edges):
        raise SdfError("the read_sdf run lists other edges than the write run")
    for key, edge in read.edges.items():
        own = written.edges[key]
        if set(edge.arcs) != set(own.arcs):
            raise SdfError(f"{edge.label()}: the read_sdf run lists other arcs than the write run")
        for arc_key, arc in edge.arcs.items():
            where = f"{edge.label()} {arc_key[0]} {arc.label(edge.source, edge.output)}"
            if arc.annotated is None:
                result.problems.append(Problem("annotation", f"{where}: read_sdf annotated no value"))
                continue
            _compare(result, result.annotated, "annotation", arc.annotated * unit, arc.annotated_place * unit,
                     own.arcs[arc_key].delay * unit, where)
    return result


# ----------------------------------------------------------------------
# Rewrite of OpenSTA's SDF
# ----------------------------------------------------------------------
# OpenSTA 3.1 writes a non_unate IOPATH with one value per output edge,
# taken from whichever of the two arcs it met last, and a three-state
# IOPATH with its two enable values only, which read_sdf does not apply
# to z1 and z0 and which fill 0z and 1z by the rule above. read_sdf
# also applies an IOPATH without COND to the when arcs of its pins, so
# one written after a COND IOPATH overwrites that arc. The datasheet's
# SDF writes such a non_unate IOPATH as a posedge and a negedge IOPATH
# and such a three-state IOPATH with six values, both from report_dcalc
# of the same run, and puts each instance's IOPATHs without COND ahead
# of those with COND. Every other IOPATH is kept as OpenSTA wrote it.

INPUT_EDGES = (("posedge", "^"), ("negedge", "v"))


@dataclass
class Rewrite:
    text:        str
    iopaths:     int             # in OpenSTA's file
    non_unate:   list = field(default_factory=list)   # labels, written per input edge
    three_state: list = field(default_factory=list)   # labels, written with six values
    moved:       list = field(default_factory=list)   # instances whose IOPATHs were put in order

    def counts(self):
        return {"non_unate": len(self.non_unate), "three_state": len(self.three_state)}

    def summary(self):
        return (f"{counted(self.non_unate, 'non_unate IOPATH')} per input edge, "
                f"{counted(self.three_state, 'three-state IOPATH')} with six values, "
                f"{counted(self.moved, 'instance')} with COND IOPATHs put last")

    def listing(self):
        lines = [f"non_unate    {label}" for label in self.non_unate]
        lines += [f"three_state  {label}" for label in self.three_state]
        lines += [f"moved        {instance}" for instance in self.moved]
        return "".join(f"{line}\n" for line in lines)


def rewrite(source, written, library, where="SDF"):
    """OpenSTA's SDF with its non_unate and three-state IOPATHs written again from report_dcalc."""
    sdf = parse_sdf(source, where)
    owners = owners_of(written, library)
    scale = library.time_unit / sdf.timescale
    done = Rewrite(text="", iopaths=len(sdf.iopaths))
    pieces, cursor = [], 0
    for block in sdf.blocks:
        paths = [path for _, path in block if path is not None]
        if not paths:
            continue
        spans = [_span(source, entry, where) for entry, _ in block]
        for (_, end), (start, _) in zip(spans, spans[1:]):
            if end != start:
                line = source.count("\n", 0, start) + 1
                raise SdfError(f"{where}: line {line}: text between two entries of one ABSOLUTE, "
                               "which the rewrite would lose")
        texts = [source[start:end] if path is None else
                 _iopath_text(source, path, (start, end), owners.get(path.pins(), []), scale, done, where)
                 for (_, path), (start, end) in zip(block, spans)]
        order = sorted(range(len(block)), key=lambda index: bool(block[index][1] and block[index][1].cond))
        if order != list(range(len(block))):
            done.moved.append(paths[0].instance)
        pieces += [source[cursor:spans[0][0]], *(texts[index] for index in order)]
        cursor = spans[-1][1]
    pieces.append(source[cursor:])
    text = "".join(pieces)
    if done.non_unate or done.three_state or done.moved:
        body = source.rfind("\n", 0, sdf.body) + 1
        text = text[:body] + _note(done) + text[body:]
    done.text = text
    return done


def _span(source, group, where):
    """The whole lines of one entry, which must hold nothing else."""
    start = source.rfind("\n", 0, group.start) + 1
    end = source.find("\n", group.end)
    if source[start:group.start].strip() or end < 0 or source[group.end:end].strip():
        raise SdfError(f"{where}: line {group.line}: an entry that does not stand on lines of its own")
    return start, end + 1


def counted(items, noun):
    return f"{len(items)} {noun}" + ("" if len(items) == 1 else "s")


def _note(done):
    def verb(items, one, many):
        return one if len(items) == 1 else many

    lines = ["Some IOPATHs below are rewritten by plinth from report_dcalc of the same OpenSTA run,",
             "so that read_sdf annotates each arc with its own delay."]
    if done.non_unate:
        lines.append(f"{counted(done.non_unate, 'non_unate IOPATH')} {verb(done.non_unate, 'is', 'are')} written "
                     "per input edge, as write_sdf gives one value per output edge.")
    if done.three_state:
        lines.append(f"{counted(done.three_state, 'three-state IOPATH')} {verb(done.three_state, 'is', 'are')} "
                     "written with six values, as read_sdf takes 0z, z1, 1z and z0 only from six.")
    if done.moved:
        lines.append(f"{counted(done.moved, 'instance')} {verb(done.moved, 'has its', 'have their')} IOPATHs without "
                     "COND put first, as read_sdf applies them to the when arcs too.")
    return "".join(f" // {line}\n" for line in lines)


def _iopath_text(source, path, span, edges, scale, done, where):
    """The lines of one IOPATH, kept or written again."""
    text = source[span[0]:span[1]]
    if not edges:
        raise SdfError(f"{where}: {path.label()} (line {path.line}) has no report_dcalc edge, so the rewrite "
                       "cannot tell whether OpenSTA wrote it right")
    if path.edge:
        return text
    arcs = {}                    # (input edge, transition) -> analysis -> Arc
    for edge in edges:
        for (analysis, source_edge, output_edge), arc in edge.arcs.items():
            slot = arcs.setdefault((source_edge, OUTPUT_EDGES[output_edge][0]), {})
            if analysis in slot:
                raise SdfError(f"{where}: {path.label()}: two arcs from {path.source} {source_edge} to "
                               f"{OUTPUT_EDGES[output_edge][0]}, which no IOPATH can tell apart")
            slot[analysis] = arc
    transitions = {transition for _, transition in arcs}
    non_unate = any(len({e for e, t in arcs if t == transition}) > 1 for transition in transitions)
    three_state = bool(transitions & set(THREE_STATE))
    if not non_unate and not three_state:
        return text

    label = f"{where}: {path.label()} (line {path.line})"
    if three_state:
        missing = [transition for transition in THREE_STATE if transition not in transitions]
        if missing:
            raise SdfError(f"{label}: report_dcalc gives no arc to {', '.join(missing)}, "
                           "so its six values cannot be written")
    if non_unate:
        for _, source_edge in INPUT_EDGES:
            missing = sorted(t for t in transitions if (source_edge, t) not in arcs)
            if missing:
                raise SdfError(f"{label}: report_dcalc gives no arc from {path.source} {source_edge} "
                               f"to {', '.join(missing)}, so it cannot be written per input edge")
    listed = TRANSITIONS if three_state else TRANSITIONS[:2]

    def values(source_edges):
        found = []
        for transition in listed:
            slot = next((arcs[(e, transition)] for e in source_edges if (e, transition) in arcs), None)
            if slot is not None and set(slot) != {"min", "max"}:
                raise SdfError(f"{label}: report_dcalc gives the arc to {transition} in {', '.join(slot)} "
                               "analysis only")
            found.append("()" if slot is None else
                         f"({_printed(slot['min'], scale, label)}::{_printed(slot['max'], scale, label)})")
        return " ".join(found)

    port, output = path.group.items[1].text, path.group.items[2].text
    prefix, suffix = source[span[0]:path.group.start], source[path.group.end:span[1]]
    if non_unate:
        written = [f"(IOPATH ({word} {port}) {output} {values((source_edge,))})" for word, source_edge in INPUT_EDGES]
        done.non_unate.append(path.label())
    else:
        written = [f"(IOPATH {port} {output} {values(('^', 'v'))})"]
    if three_state:
        done.three_state.append(path.label())
    return "".join(prefix + iopath + suffix for iopath in written)


def _printed(arc, scale, label):
    """A report_dcalc delay in SDF units, printed as write_sdf prints it."""
    if arc.place * scale > 10.0 ** -DIGITS * (1 + 1e-9):
        raise SdfError(f"{label}: report_dcalc prints {arc.delay} to fewer than {DIGITS} decimals of the SDF unit")
    return f"{arc.delay * scale + 0.0:.{DIGITS}f}"


# ----------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------

def netlist_top(netlist_path):
    try:
        return read_mapped(netlist_path).top
    except NetlistError as error:
        raise SdfError(str(error))


def run_script(script, variables, folder, log):
    start = time.monotonic()
    try:
        output = sta.run(script, variables, folder)
    except sta.StaError as error:
        raise SdfError(f"OpenSTA: {error}")
    seconds = time.monotonic() - start
    (Path(folder) / log).write_text(output)
    return output, seconds


@dataclass
class Run:
    """One write_sdf run: OpenSTA's SDF, its report_dcalc listing and the Liberty tables."""
    variables: dict              # liberty, netlist, sdc, top and digits for the scripts
    folder:    Path
    opensta:   Path              # FOLDER/TOP.opensta.sdf, as write_sdf wrote it
    sdf:       Path              # FOLDER/TOP.sdf, the datasheet's
    written:   Dcalc
    library:   Library
    seconds:   dict


def write_run(liberty_path, netlist_path, folder, sdc=SDC):
    """OpenSTA's SDF of a netlist and the report_dcalc of every arc, from one run."""
    paths = {"liberty": Path(liberty_path), "netlist": Path(netlist_path), "sdc": Path(sdc)}
    for name, path in paths.items():
        if not path.is_file():
            raise SdfError(f"{name} {path}: no such file")
    paths = {name: path.resolve() for name, path in paths.items()}
    top = netlist_top(paths["netlist"])
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    opensta, sdf_path = folder / f"{top}.opensta.sdf", folder / f"{top}.sdf"
    for stale in (opensta, sdf_path, folder / "rewrite.log"):
        stale.unlink(missing_ok=True)
    variables = dict(paths, top=top, digits=DIGITS)

    text, seconds = run_script(WRITE, dict(variables, sdf=opensta), folder, "sdf.log")
    written = dcalc_edges(text, "sdf.log")
    if any(line.strip() for line in written.head):
        raise SdfError(f"sdf.log: {written.head[0]!r} before the first edge")
    return Run(variables=variables, folder=folder, opensta=opensta, sdf=sdf_path, written=written,
               library=liberty_tables(paths["liberty"]), seconds={WRITE.name: seconds})


def check(run, sdf_path, log):
    """An SDF of the run read back with read_sdf and matched; the problems are kept in the result."""
    variables = run.variables
    result = Result(liberty=str(variables["liberty"]), netlist=str(variables["netlist"]), sdf=str(sdf_path),
                    seconds=dict(run.seconds))
    sdf = load_sdf(sdf_path)
    text, result.seconds[READ.name] = run_script(READ, dict(variables, sdf=sdf_path), run.folder, log)
    read = dcalc_edges(text, log)
    check_annotation(read, run.written, result, log)
    return match(sdf, run.written, read, run.library, result)


def datasheet_sdf(run):
    """FOLDER/TOP.sdf rewritten from OpenSTA's, read back and matched."""
    done = rewrite(run.opensta.read_text(), run.written, run.library, run.opensta.name)
    run.sdf.write_text(done.text)
    (run.folder / "rewrite.log").write_text(done.listing())
    result = check(run, run.sdf, "read_sdf.log")
    result.opensta_sdf, result.rewrite = str(run.opensta), done
    return result


def sdf_corner(liberty_path, netlist_path, folder, sdc=SDC):
    """FOLDER/TOP.opensta.sdf from OpenSTA and FOLDER/TOP.sdf rewritten from it, the latter matched; raises SdfError."""
    result = datasheet_sdf(write_run(liberty_path, netlist_path, folder, sdc))
    if result.problems:
        raise SdfMismatch(failure(result), result)
    return result


def check_annotation(read, written, result, where="read_sdf.log"):
    """OpenSTA's own count: every cell and net arc annotated."""
    rows, missing = annotation_summary(read.head, where)
    if rows["cell arcs"][0] != written.listed:
        raise SdfError(f"{where}: report_annotated_delay counts {rows['cell arcs'][0]} cell arcs, "
                       f"the listing {written.listed} edges")
    for name, (total, _, unannotated) in rows.items():
        if unannotated and name != "total":
            result.problems.append(Problem("annotation", f"read_sdf left {unannotated} of {total} {name} "
                                                         "unannotated"))
    for arc in missing:
        result.problems.append(Problem("annotation", f"read_sdf lists {arc} as unannotated"))


def failure(result):
    counts = ", ".join(f"{count} {kind}" for kind, count in sorted(result.counts().items()))
    shown = "; ".join(problem.text for problem in result.problems[:SHOWN])
    more = len(result.problems) - SHOWN
    return f"{Path(result.sdf).name}: {counts} problems: {shown}" + (f"; and {more} more" if more > 0 else "")
