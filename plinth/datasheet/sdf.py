# ----------------------------------------------------------------------
# sdf.py
# SDF from OpenSTA, rewritten, read back and matched
# ----------------------------------------------------------------------

import time
from dataclasses import dataclass, field
from pathlib import Path

from ..liberty.function import Expression, ExpressionError, assignments
from ..liberty.lookup import TableLookupError, bilinear
from ..liberty.reader import parse_file, slew_load_tables, template_axes, text
from . import sta
from .netlist import NetlistError, read_mapped
from .readback import (EDGE_WORDS, THREE_STATE, TRANSITIONS, Dcalc, SdfError, annotation_summary, condition_key,
                       dcalc_edges, load_sdf, parse_sdf, unit_ns)

WRITE  = sta.SCRIPTS / "sdf.tcl"
READ   = sta.SCRIPTS / "read_sdf.tcl"
SDC    = sta.SCRIPTS / "sample.sdc"

# R8: decimals of write_sdf and report_dcalc, in ns
DIGITS = 6

# R8: half of the printed number's last digit, plus this floor
FLOOR_NS = 0.05e-3

SHOWN = 8                       # problems named in a failure message


class SdfMismatch(SdfError):
    """The files were read, and some values or arcs do not match."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


# ----------------------------------------------------------------------
# Roles, output edges and tolerance
# ----------------------------------------------------------------------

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


def limit(place_ns):
    """Tolerance of a printed number whose last digit is place_ns (R8)."""
    return place_ns / 2 + FLOOR_NS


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
    timing.tables = slew_load_tables(group, ("cell_rise", "cell_fall"), variables, where, SdfError)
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
# pins, which read_sdf would let overwrite the when arc. A list of six
# gives every transition by itself, so a value there must stand for an
# arc, and () stands for none: the 01 and 10 of a three-state IOPATH, and
# its 0z and 1z where the Liberty file has no disable arc.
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
        if path.count == len(TRANSITIONS):
            ends = {OUTPUT_EDGES[output_edge][0] for edge in owners[path.pins()]
                    for _, source_edge, output_edge in edge.arcs
                    if not path.edge or EDGE_WORDS[path.edge] == source_edge}
            for transition in TRANSITIONS:
                if path.values[transition] is not None and transition not in ends:
                    result.problems.append(Problem("sdf", f"{path.label()} (line {path.line}) gives {transition} "
                                                          "a value, and no arc of its pins ends in it"))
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
# Where the Liberty file has no disable arc of a three-state IOPATH (its
# disable job failed), its 0z and 1z are written as (), which annotates
# nothing. A disable arc that report_dcalc lacks fails anywhere else.

INPUT_EDGES = (("posedge", "^"), ("negedge", "v"))


@dataclass
class Rewrite:
    text:        str
    iopaths:     int             # in OpenSTA's file
    non_unate:   list = field(default_factory=list)   # labels, written per input edge
    three_state: list = field(default_factory=list)   # labels, written with six values
    no_disable:  list = field(default_factory=list)   # labels of those with 0z and 1z as ()
    moved:       list = field(default_factory=list)   # instances whose IOPATHs were put in order

    def counts(self):
        return {"non_unate": len(self.non_unate), "three_state": len(self.three_state),
                "no_disable": len(self.no_disable)}

    def summary(self):
        return (f"{counted(self.non_unate, 'non_unate IOPATH')} per input edge, "
                f"{counted(self.three_state, 'three-state IOPATH')} with six values "
                f"({len(self.no_disable)} without a disable arc), "
                f"{counted(self.moved, 'instance')} with COND IOPATHs put last")

    def listing(self):
        lines = [f"non_unate    {label}" for label in self.non_unate]
        lines += [f"three_state  {label}" + (", 0z and 1z () as the Liberty file has no disable arc"
                                             if label in self.no_disable else "") for label in self.three_state]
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
                 _iopath_text(source, path, (start, end), owners.get(path.pins(), []), library, scale, done,
                              where)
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
    if done.no_disable:
        lines.append(f"{counted(done.no_disable, 'three-state IOPATH')} {verb(done.no_disable, 'gives', 'give')} "
                     "0z and 1z no value, as the Liberty file has no disable arc for "
                     f"{verb(done.no_disable, 'it', 'them')}.")
    if done.moved:
        lines.append(f"{counted(done.moved, 'instance')} {verb(done.moved, 'has its', 'have their')} IOPATHs without "
                     "COND put first, as read_sdf applies them to the when arcs too.")
    return "".join(f" // {line}\n" for line in lines)


def disable_written(library, cell, source, output):
    """Whether the Liberty file has a disable arc of a cell from source to output."""
    if cell not in library.cells:
        raise SdfError(f"cell {cell} is not in {Path(library.path).name}")
    return any(t.timing_type == ROLES["tristate disable"] and source in t.related.split() and t.output == output
               for t in library.cells[cell])


def _iopath_text(source, path, span, edges, library, scale, done, where):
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
    unwritten = False
    if three_state:
        missing = [transition for transition in THREE_STATE if transition not in transitions]
        if missing == ["0z", "1z"]:
            # a corner whose disable job failed; 0z and 1z are then written as ()
            if disable_written(library, edges[0].cell, path.source, path.output):
                raise SdfError(f"{label}: report_dcalc gives no arc to 0z, 1z, though "
                               f"{Path(library.path).name} has the disable arc, so its six values cannot be written")
            unwritten = True
        elif missing:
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
    if unwritten:
        done.no_disable.append(path.label())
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
