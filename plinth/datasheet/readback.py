# ----------------------------------------------------------------------
# readback.py
# SDF files and OpenSTA listings parsed back
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path


class SdfError(Exception):
    pass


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


def printed(word, where):
    """Value of a printed number and the place of its last digit."""
    if not NUMBER.match(word):
        raise SdfError(f"{where}: {word!r} is not a number")
    number = Decimal(word)
    return float(number), 10.0 ** number.as_tuple().exponent


def condition_key(cond):
    """An SDF condition as OpenSTA matches it, blanks ignored."""
    return re.sub(r"\s+", "", cond or "")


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
    count:    int = 0            # values as written, () included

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
    path.count = len(groups)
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
