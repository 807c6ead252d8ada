# ----------------------------------------------------------------------
# histogram.py
# Kit error per arc class, signoff's and the project's
# ----------------------------------------------------------------------

import csv
import itertools
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import config, kit
from ..datasheet.readback import SdfError, unit_ns
from ..liberty.function import Expression, ExpressionError
from ..liberty.lookup import TableLookupError, bilinear
from ..liberty.reader import (TemplateError, parse_file, read_template, slew_load_tables, template_axes,
                              text)

# arc classes, delay and transition apart
SENSES  = {"positive_unate": "positive", "negative_unate": "negative", "non_unate": "non-unate"}
CLASSES = ("combinational positive", "combinational negative", "combinational non-unate",
           "three-state enable", "three-state disable")
KINDS   = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
           "fall_transition": "transition"}
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


class HistogramError(Exception):
    pass


@dataclass
class Entry:
    cell:   str
    arc:    str
    table:  str
    klass:  str
    own_ps: float
    kit_ps: float
    point:  tuple = ()   # kit slew and load, library units

    @property
    def error_pct(self):
        return 100 * (self.own_ps - self.kit_ps) / abs(self.kit_ps)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_reference(path):
    """Rows of signoff's models/reference.CORNER.csv; a missing column or value fails."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"{path}: no reference table")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(c not in reader.fieldnames for c in COLUMNS):
            raise HistogramError(f"{path}: columns {reader.fieldnames} lack some of {', '.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise HistogramError(f"{path}:{number}: own_ps or kit_ps is not a number")
            if kit == 0:
                raise HistogramError(f"{path}:{number}: kit value is zero, so it has no relative error")
            if row["table"] not in KINDS:
                raise HistogramError(f"{path}:{number}: unknown table {row['table']!r}")
            rows.append(dict(row, own_ps=own, kit_ps=kit))
    if not rows:
        raise HistogramError(f"{path}: no entries")
    return rows


def same_condition(first, second, pins):
    """True where two `when` expressions agree on every assignment of the pins."""
    for values in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, values))
        if bool(first(levels)) != bool(second(levels)):
            return False
    return True


def senses(liberty):
    """Timing groups of a written library: (cell, related-output, when expression or None, type, sense)."""
    groups = []
    for cell in read_template(liberty).cells.values():
        for pin in cell.outputs():
            for timing in pin.timing:
                when = Expression(timing.when) if timing.when else None
                groups.append((cell.name, f"{timing.related_pin}-{pin.name}", when, timing.timing_type,
                               timing.timing_sense, cell.inputs()))
    return groups


def arc_class(timing_type, sense):
    if timing_type == "combinational":
        if sense not in SENSES:
            raise HistogramError(f"unknown timing_sense {sense!r}")
        return f"combinational {SENSES[sense]}"
    if timing_type in ("three_state_enable", "three_state_disable"):
        return "three-state " + timing_type.removeprefix("three_state_")
    raise HistogramError(f"no class for timing_type {timing_type!r}")


def classify(rows, groups):
    """Each reference row with the class of the written timing group it names."""
    entries, cache = [], {}
    for row in rows:
        key = (row["cell"], row["arc"], row["timing_type"])
        if key not in cache:
            arc, _, when_text = row["arc"].partition("@")
            try:
                when = Expression(when_text) if when_text else None
            except ExpressionError as error:
                raise HistogramError(f"{row['cell']} {row['arc']}: {error}")
            found = [g for g in groups if g[0] == row["cell"] and g[1] == arc and g[3] == row["timing_type"]
                     and (g[2] is None) == (when is None)
                     and (when is None or same_condition(when, g[2], g[5]))]
            if len(found) != 1:
                raise HistogramError(f"{row['cell']} {row['arc']} {row['timing_type']}: "
                                     f"{len(found)} timing groups in the library match")
            cache[key] = arc_class(row["timing_type"], found[0][4])
        entries.append(Entry(row["cell"], row["arc"], row["table"], cache[key], row["own_ps"], row["kit_ps"]))
    return entries


# ----------------------------------------------------------------------
# Disable arcs against the kit
# ----------------------------------------------------------------------
# signoff's reference table holds no three_state_disable arc, so the
# project compares these tables with the kit's itself. Both files give a
# three-state output's index_2 as total net capacitance, so the kit's
# loads are looked up as they stand. A kit point beyond a written axis is
# extrapolated linearly from the end interval, as OpenSTA does.

DISABLE        = "three-state disable"
DISABLE_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DISABLE_LABEL  = "three-state disable, compared by the project"


@dataclass
class DisableLibrary:
    path:      Path
    time_unit: float         # ps
    load_unit: str
    cells:     dict          # cell -> {(related, output, when): {table: (index_1, index_2, rows in ps)}}


@dataclass
class DisableComparison:
    entries: list            # Entry per kit point
    cells:   list            # cells compared
    missing: list            # (cell, arc) the kit has and the written library lacks


def disable_library(path):
    """Disable tables of a Liberty file as written; a missing file, unit or axis fails."""
    path = Path(path)
    library = parse_file(path, HistogramError)
    time_unit, load_unit = library.get("time_unit"), library.get("capacitive_load_unit")
    if time_unit is None or load_unit is None:
        raise HistogramError(f"{path}: no time_unit or capacitive_load_unit")
    try:
        to_ps = 1000 * unit_ns(text(time_unit), f"{path} time_unit")
    except SdfError as error:
        raise HistogramError(str(error))
    variables = template_axes(library)

    cells = {}
    try:
        for cell in library.get_groups("cell"):
            name = text(cell.args[0])
            arcs = cells.setdefault(name, {})
            for pin in cell.get_groups("pin"):
                output = text(pin.args[0])
                for group in pin.get_groups("timing"):
                    kind, related, when = (group.get(key) for key in ("timing_type", "related_pin", "when"))
                    if kind is None or text(kind) != "three_state_disable":
                        continue
                    if related is None:
                        raise HistogramError(f"{path.name}: {name} {output} disable arc without related_pin")
                    key = (text(related), output, text(when) if when is not None else "")
                    if key in arcs:
                        raise HistogramError(f"{path.name}: {name} {arc_name(key)} has two disable arcs")
                    arcs[key] = disable_tables(group, f"{path.name}: {name} {arc_name(key)}", variables, to_ps)
    except TemplateError as error:
        raise HistogramError(f"{path}: {error}")
    return DisableLibrary(path=path, time_unit=to_ps, load_unit="".join(text(load_unit).split()).lower(),
                          cells=cells)


def disable_tables(group, where, variables, to_ps):
    tables = slew_load_tables(group, DISABLE_TABLES, variables, where, HistogramError)
    return {name: (index_1, index_2, [tuple(value * to_ps for value in row) for row in rows])
            for name, (index_1, index_2, rows) in tables.items()}


def arc_name(key):
    related, output, when = key
    return f"{related}-{output}" + (f"@{when}" if when else "")


def compare_disable(written_path, kit_path):
    """Every disable table of the written file against the kit's, at each kit (slew, load) point."""
    written, shipped = disable_library(written_path), disable_library(kit_path)
    if written.load_unit != shipped.load_unit or written.time_unit != shipped.time_unit:
        raise HistogramError(f"{written.path}: units {written.time_unit:g} ps and {written.load_unit} differ from "
                             f"the kit's {shipped.time_unit:g} ps and {shipped.load_unit}")

    entries, cells, missing = [], [], []
    for cell, arcs in written.cells.items():
        kit_arcs = shipped.cells.get(cell)
        if kit_arcs is None:
            if arcs:
                raise HistogramError(f"{written.path.name}: {cell} has disable arcs, and the kit has no such cell")
            continue
        for key, tables in arcs.items():
            if key not in kit_arcs:
                raise HistogramError(f"{shipped.path.name}: {cell} has no disable arc {arc_name(key)}")
            entries += compare_arc(cell, key, tables, kit_arcs[key])
        missing += [(cell, arc_name(key)) for key in kit_arcs if key not in arcs]
        if arcs:
            cells.append(cell)
    return DisableComparison(entries=entries, cells=cells, missing=missing)


def compare_arc(cell, key, tables, kit_tables):
    entries = []
    for name in DISABLE_TABLES:
        where = f"{cell} {arc_name(key)} {name}"
        if name not in tables:
            raise HistogramError(f"{where}: the written disable arc has no such table")
        if name not in kit_tables:
            raise HistogramError(f"{where}: the kit's disable arc has no such table")
        slews, loads, rows = kit_tables[name]
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise HistogramError(f"{where}: the kit's table shape does not match its axes")
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                if rows[i][j] == 0:
                    raise HistogramError(f"{where}: kit value at {slew:g}, {load:g} is zero, "
                                         "so it has no relative error")
                try:
                    own = bilinear(*tables[name], slew, load).value
                except TableLookupError as error:
                    raise HistogramError(f"{where}: {error}")
                entries.append(Entry(cell, arc_name(key), name, DISABLE, own, rows[i][j], (slew, load)))
    return entries


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def class_figures(entries):
    """Count and median absolute error per class and kind, every class listed."""
    figures = {}
    for klass in CLASSES:
        for kind in ("delay", "transition"):
            errors = [abs(e.error_pct) for e in entries if e.klass == klass and KINDS[e.table] == kind]
            figures[(klass, kind)] = (len(errors), statistics.median(errors) if errors else None)
    return figures


def overall_median(entries):
    if not entries:
        raise HistogramError("no entries")
    return statistics.median(abs(e.error_pct) for e in entries)


def disable_figures(entries):
    """Count, median absolute error and the entry of largest absolute error of the disable class."""
    entries = [e for e in entries if e.klass == DISABLE]
    if not entries:
        return 0, None, None
    worst = max(entries, key=lambda e: abs(e.error_pct))
    return len(entries), statistics.median(abs(e.error_pct) for e in entries), worst


def label(klass):
    return DISABLE_LABEL if klass == DISABLE else klass


def draw(entries, corner, path):
    """One panel per class and kind, signed error in percent."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(CLASSES), 2, figsize=(9, 2.2 * len(CLASSES)), squeeze=False)
    for row, klass in enumerate(CLASSES):
        for column, kind in enumerate(("delay", "transition")):
            axis = axes[row][column]
            errors = [e.error_pct for e in entries if e.klass == klass and KINDS[e.table] == kind]
            if errors:
                axis.hist(errors, bins=40, color="0.35")
                axis.axvline(0, color="0.6", linewidth=0.8)
                # the project's label is too long for one line of a panel title
                head = f"{label(klass)}\n{kind}" if klass == DISABLE else f"{klass}, {kind}"
                axis.set_title(f"{head}: {len(errors)} entries, median |error| "
                               f"{statistics.median(abs(x) for x in errors):.2f} %", fontsize=8)
            else:
                empty = "no disable arc compared" if klass == DISABLE else "no entry in the reference table"
                axis.text(0.5, 0.5, empty, ha="center", va="center", transform=axis.transAxes)
                axis.set_title(f"{label(klass)}, {kind}", fontsize=8)
            axis.tick_params(labelsize=7)
    for axis in axes[-1]:
        axis.set_xlabel("error against the kit (%)", fontsize=8)
    figure.suptitle(f"Kit error per arc class at {corner}", fontsize=10)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def corner_histogram(reference, liberty, kit_liberty, corner, png):
    """signoff's entries of a corner and the project's disable comparison, drawn together."""
    entries = classify(read_reference(reference), senses(liberty))
    if any(e.klass == DISABLE for e in entries):
        raise HistogramError(f"{reference}: signoff's reference table holds three-state disable arcs, "
                             "which the project compares itself")
    disable = compare_disable(liberty, kit_liberty)
    draw(entries + disable.entries, corner, png)
    return entries, disable


# ----------------------------------------------------------------------
# Report section
# ----------------------------------------------------------------------

AGREEMENT = 0.01       # percentage points between this median and signoff's


def section(number, corners, signoff_folder, liberties, pictures, figures, shipped=kit.shipped_liberty):
    """Histograms of every corner and tables of their classes; signoff's median must agree."""
    lines = [f"## {number}. Kit error per arc class", "",
             "Every entry of signoff's reference table of a corner is classed by the timing_type and "
             "timing_sense of the written timing group it names, delay and transition apart. The histograms "
             f"are drawn as histogram-CORNER.png in {shown(pictures)}.", "",
             "signoff's reference table holds no three-state disable arc, so the project compares that class "
             "itself, and it is labelled so. Each written disable table (cell_rise, cell_fall, rise_transition "
             "and fall_transition) is looked up bilinearly at every slew and load of the kit's disable table "
             "of the same corner. Both files give a three-state output's load as total net capacitance, so the "
             "kit's loads are used as they stand. A kit load or slew beyond the written axis is extrapolated "
             "linearly from the axis's end interval, as OpenSTA does. The error is the written value over the "
             "kit's, less one.", "",
             "The median of signoff's entries alone is the corner's kit median. It agrees with signoff's own "
             f"figure within {AGREEMENT} percentage points at every corner, or the report fails. The disable "
             "class does not enter it and has a median of its own. The table below gives the count and the "
             "median absolute error of each class.",
             "",
             "| Corner | Class | Delay entries | Delay median (%) | Transition entries | Transition median (%) |",
             "|--------|-------|---------------|------------------|--------------------|-----------------------|"]
    results = []
    for corner in corners:
        reference = Path(signoff_folder) / "models" / f"reference.{corner}.csv"
        try:
            kit_liberty = shipped(corner)
        except kit.KitError as error:
            raise HistogramError(f"{corner}: {error}")
        entries, disable = corner_histogram(reference, liberties[corner], kit_liberty, corner,
                                            Path(pictures) / f"histogram-{corner}.png")
        own = overall_median(entries)
        key = f"kit_median_error_{corner}_plain_pct"
        if key not in figures:
            raise HistogramError(f"signoff's report has no figure {key}")
        if abs(own - figures[key]) > AGREEMENT:
            raise HistogramError(f"{corner}: median of the reference table {own:.4f} % disagrees with "
                                 f"signoff's {figures[key]:.4f} %")
        table = class_figures(entries + disable.entries)
        for klass in CLASSES:
            (delays, delay), (slews, slew) = table[(klass, "delay")], table[(klass, "transition")]
            lines.append(f"| {corner} | {label(klass)} | {count_text(delays)} | {median_text(delay)} | "
                         f"{count_text(slews)} | {median_text(slew)} |")
        results.append((corner, disable, figures[key]))
    return lines + disable_lines(results) + [""]


def disable_lines(results):
    """The disable class of each corner where it was compared, and a sentence for each arc that was not."""
    lines = []
    compared = [result for result in results if result[1].entries]
    if compared:
        lines += ["", "The disable class of each corner where it was compared is given in the table below, beside "
                  "the corner's kit median. The worst entry is the one of largest absolute error, at the kit's "
                  "slew and load in the time_unit and capacitive_load_unit of the libraries, which the comparison "
                  "holds equal.", "",
                  "| Corner | Cells | Entries | Disable median (%) | Worst error (%) | Worst entry | "
                  "Kit median (%) |",
                  "|--------|-------|---------|--------------------|-----------------|-------------|"
                  "----------------|"]
        for corner, disable, median in compared:
            count, own, worst = disable_figures(disable.entries)
            slew, load = worst.point
            lines.append(f"| {corner} | {', '.join(disable.cells)} | {count} | {own:.2f} | {worst.error_pct:+.2f} "
                         f"| {worst.cell} {worst.arc} {worst.table} at {slew:g} and {load:g} | {median:.2f} |")
    for corner, disable, _ in results:
        if disable.missing:
            arcs = ", ".join(f"{cell} {arc}" for cell, arc in disable.missing)
            lines += ["", f"At {corner} the written library lacks the kit's disable arcs {arcs}, so the disable "
                      "class has no figure for them there."]
        elif not disable.entries:
            lines += ["", f"At {corner} no written cell has a disable arc in the kit, so the disable class has "
                      "no figure there."]
    return lines


def shown(folder):
    folder = Path(folder).resolve()
    root = config.ROOT.resolve()
    return str(folder.relative_to(root)) if folder.is_relative_to(root) else folder.name


def count_text(count):
    return "none" if count == 0 else str(count)


def median_text(value):
    return "no entry" if value is None else f"{value:.2f}"
