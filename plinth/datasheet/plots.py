# ----------------------------------------------------------------------
# plots.py
# Delay and transition tables of a written library as plots
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..liberty.model import DELAY_TABLES
from ..liberty.reader import TemplateError, numbers, parse_file, table_rows, template_axes, text

PREFIX    = "sg13g2_stdcell_"                  # written library name before the corner
SLEW_AXIS = "input_net_transition"
LOAD_AXIS = "total_output_net_capacitance"
PANELS    = (("delay", ("cell_rise", "cell_fall")),
             ("transition", ("rise_transition", "fall_transition")))
STYLES    = {"cell_rise": "-", "cell_fall": "--", "rise_transition": "-", "fall_transition": "--"}
SIZE      = (11.0, 4.6)                        # inches
DPI       = 80
LEGEND    = 16                                 # slews in one legend column
RIGHT     = (0.87, 0.80)                       # panel edge, one and two legend columns

TIME_UNITS     = {"ps": "ps", "ns": "ns", "us": "us"}
CAPACITY_UNITS = {"ff": "fF", "pf": "pF"}

# A `when` in a file name, one word per operator. Blanks between two names
# are Liberty's AND and are named so; other blanks carry nothing.
OPERATORS = {"!": "not", "'": "not", "&": "and", "*": "and", "|": "or", "+": "or", "^": "xor",
             "(": "open", ")": "close"}
TOKEN     = re.compile(r"\s*(?:(?P<name>[A-Za-z0-9_]+)|(?P<operator>\S))")
SAFE      = re.compile(r"[A-Za-z0-9_]+")


class PlotError(Exception):
    pass


@dataclass
class Table:
    name:   str
    slews:  tuple
    loads:  tuple
    values: list                    # one row per slew


@dataclass
class Arc:
    cell:        str
    related:     str
    pin:         str
    timing_type: str
    when:        str | None
    total_net:   bool               # index_2 holds the pin's own capacitance
    tables:      dict = field(default_factory=dict)

    def label(self):
        return f"{self.related} to {self.pin}, {self.timing_type}" + (f", when {self.when}" if self.when else "")


@dataclass
class Library:
    name:      str
    corner:    str
    time_unit: str
    load_unit: str
    arcs:      list


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_library(liberty_path):
    """Every timing arc of a written Liberty file with its four tables as written."""
    path = Path(liberty_path)
    library = parse_file(path, PlotError)

    name = text(library.args[0]) if library.args else ""
    if not name:
        raise PlotError(f"{path}: the library has no name")
    templates = template_axes(library)

    arcs = []
    try:
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    arcs.append(_arc(text(cell.args[0]), pin, timing, templates, path))
    except TemplateError as error:
        raise PlotError(f"{path}: {error}")
    if not arcs:
        raise PlotError(f"{path}: no timing arc to plot")
    return Library(name=name, corner=corner_name(name),
                   time_unit=unit(library.get("time_unit"), TIME_UNITS, "time_unit", path),
                   load_unit=unit(library.get("capacitive_load_unit"), CAPACITY_UNITS, "capacitive_load_unit",
                                  path),
                   arcs=arcs)


def _arc(cell, pin, timing, templates, path):
    related = timing.get("related_pin")
    when = timing.get("when")
    arc = Arc(cell=cell, related=text(related) if related is not None else "", pin=text(pin.args[0]),
              timing_type=text(timing.get("timing_type") or "combinational"),
              when=text(when) if when is not None else None, total_net=pin.get("three_state") is not None)
    where = f"{path}: {cell} {arc.label()}"
    if not arc.related:
        raise PlotError(f"{where}: timing group without related_pin")

    for group in timing.groups:
        if group.group_name not in DELAY_TABLES:
            continue
        name = group.group_name
        if name in arc.tables:
            raise PlotError(f"{where}: {name} is given twice")
        template = text(group.args[0]) if group.args else ""
        if template not in templates:
            raise PlotError(f"{where}: {name} names no lu_table_template ({template!r})")
        if templates[template] != (SLEW_AXIS, LOAD_AXIS):
            raise PlotError(f"{where}: {name} template {template} has axes {templates[template]}, "
                            f"not ({SLEW_AXIS}, {LOAD_AXIS})")
        for index in ("index_1", "index_2", "values"):
            if group.get(index) is None:
                raise PlotError(f"{where}: {name} has no {index}")
        table = Table(name=name, slews=numbers(group.get("index_1")), loads=numbers(group.get("index_2")),
                      values=table_rows(group))
        if len(table.values) != len(table.slews) or any(len(row) != len(table.loads) for row in table.values):
            raise PlotError(f"{where}: {name} values are not {len(table.slews)} rows of {len(table.loads)}")
        arc.tables[name] = table

    missing = [name for name in DELAY_TABLES if name not in arc.tables]
    if missing:
        raise PlotError(f"{where}: no {', '.join(missing)} table")

    # one colour and legend entry per slew serve all four tables
    slews = {name: table.slews for name, table in arc.tables.items()}
    if len(set(slews.values())) != 1:
        raise PlotError(f"{where}: the tables' index_1 differ: {slews}")
    return arc


def unit(value, known, attribute, path):
    """A library unit as an axis label shows it, e.g. ns or 10 ps."""
    if value is None:
        raise PlotError(f"{path}: the library has no {attribute}")
    words = text(value).replace(",", " ").split()
    match = re.fullmatch(r"([0-9.]+)([A-Za-z]+)", "".join(words))
    if not match or match[2].lower() not in known:
        raise PlotError(f"{path}: {attribute} {text(value)!r} is not a unit this module knows")
    scale = float(match[1])
    shown = known[match[2].lower()]
    return shown if scale == 1 else f"{scale:g} {shown}"


def corner_name(library_name):
    """The corner of a written library's name; any other name stands as it is."""
    return library_name.removeprefix(PREFIX)


# ----------------------------------------------------------------------
# File names
# ----------------------------------------------------------------------

def condition_name(when):
    """A `when` as file-name words: !B is not-B, (A&!B) is open-A-and-not-B-close."""
    words, operand_ends = [], False
    for match in TOKEN.finditer(when):
        name, operator = match["name"], match["operator"]
        if operator and operator not in OPERATORS:
            raise PlotError(f"when {when!r}: no file-name word for {operator!r}")
        if operand_ends and (name or operator in "(!"):
            words.append("and")
        words.append(name or OPERATORS[operator])
        operand_ends = bool(name) or operator in ")'"
    if not words:
        raise PlotError(f"when {when!r}: no file-name words")
    return "-".join(words)


def file_name(arc):
    for part in (arc.cell, arc.related, arc.pin, arc.timing_type):
        if not SAFE.fullmatch(part):
            raise PlotError(f"{arc.cell} {arc.label()}: {part!r} is not a safe file name part")
    stem = f"{arc.related}-{arc.pin}-{arc.timing_type}"
    if arc.when:
        stem += f"-when-{condition_name(arc.when)}"
    return f"{stem}.png"


def file_names(arcs):
    """Relative path of every arc; two arcs of a cell on one name fail."""
    names, seen = [], {}
    for arc in arcs:
        name = Path(arc.cell) / file_name(arc)
        if name in seen:
            raise PlotError(f"{arc.cell}: arcs '{seen[name].label()}' and '{arc.label()}' "
                            f"both become {name.name}")
        seen[name] = arc
        names.append(name)
    return names


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
# Each line carries its table and row as gid "TABLE:ROW", so that a test
# reads the drawn data back off the figure.

def load_label(arc, unit_text):
    if arc.total_net:
        return f"total net capacitance, {arc.pin}'s own included ({unit_text})"
    return f"total output net capacitance ({unit_text})"


def draw(arc, library):
    """Figure of one arc: delay and transition against load, one line per slew and table."""
    figure = Figure(figsize=SIZE)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 2)
    slews = arc.tables[PANELS[0][1][0]].slews
    colours = colormaps["viridis"].resampled(max(len(slews), 2))

    for axis, (quantity, names) in zip(axes, PANELS):
        for name in names:
            table = arc.tables[name]
            for row, (slew, values) in enumerate(zip(table.slews, table.values)):
                axis.plot(table.loads, values, STYLES[name], marker=".", markersize=3, linewidth=0.9,
                          color=colours(row), gid=f"{name}:{row}",
                          label=f"{slew:g} {library.time_unit}" if name == names[0] else None)
        axis.set_xlabel(load_label(arc, library.load_unit), fontsize=8)
        axis.set_ylabel(f"{quantity} ({library.time_unit})", fontsize=8)
        axis.set_title(f"{names[0]} solid, {names[1]} dashed", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, color="0.9", linewidth=0.6)

    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, title="input slew", loc="center right", fontsize=6, title_fontsize=7,
                  ncols=1 if len(labels) <= LEGEND else 2)
    figure.suptitle(f"{arc.cell}: {arc.label()}, corner {library.corner}", fontsize=10)
    figure.subplots_adjust(left=0.06, bottom=0.12, top=0.88, wspace=0.22,
                           right=RIGHT[0] if len(labels) <= LEGEND else RIGHT[1])
    return figure


def figures(library):
    """(relative path, figure) of every arc, drawn one at a time."""
    for arc, name in zip(library.arcs, file_names(library.arcs)):
        yield name, draw(arc, library)


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------

def plot_corner(liberty_path, folder):
    """One PNG per arc of a written library under FOLDER/CELL; returns their paths."""
    library = read_library(liberty_path)
    folder = Path(folder)
    names = file_names(library.arcs)
    for cell in sorted({name.parent for name in names}):
        for stale in (folder / cell).glob("*.png"):
            stale.unlink()

    written = []
    for name, figure in figures(library):
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=DPI)
        written.append(path)
    return written
