# ----------------------------------------------------------------------
# histogram.py
# Kit error per arc class from signoff's reference
# ----------------------------------------------------------------------

import csv
import itertools
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import config
from ..liberty.function import Expression, ExpressionError
from ..liberty.reader import read_template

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
                axis.set_title(f"{klass}, {kind}: {len(errors)} entries, median |error| "
                               f"{statistics.median(abs(x) for x in errors):.2f} %", fontsize=8)
            else:
                axis.text(0.5, 0.5, "no entry in the reference table", ha="center", va="center",
                          transform=axis.transAxes)
                axis.set_title(f"{klass}, {kind}", fontsize=8)
            axis.tick_params(labelsize=7)
    for axis in axes[-1]:
        axis.set_xlabel("error against the kit (%)", fontsize=8)
    figure.suptitle(f"Kit error per arc class at {corner}", fontsize=10)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def corner_histogram(reference, liberty, corner, png):
    entries = classify(read_reference(reference), senses(liberty))
    draw(entries, corner, png)
    return entries


# ----------------------------------------------------------------------
# Report section
# ----------------------------------------------------------------------

AGREEMENT = 0.01       # percentage points between this median and signoff's


def section(number, corners, signoff_folder, liberties, pictures, figures):
    """Histograms of every corner and a table of their classes; signoff's median must agree."""
    lines = [f"## {number}. Kit error per arc class", "",
             "Every entry of signoff's reference table of a corner is classed by the timing_type and "
             "timing_sense of the written timing group it names, delay and transition apart. The histograms "
             f"are drawn as histogram-CORNER.png in {shown(pictures)}. The median of all entries "
             f"agrees with signoff's own kit median within {AGREEMENT} percentage points at every corner, "
             "or the report fails. The table below gives the count and the median absolute error of each class.",
             "",
             "| Corner | Class | Delay entries | Delay median (%) | Transition entries | Transition median (%) |",
             "|--------|-------|---------------|------------------|--------------------|-----------------------|"]
    disables = 0
    for corner in corners:
        reference = Path(signoff_folder) / "models" / f"reference.{corner}.csv"
        entries = corner_histogram(reference, liberties[corner], corner, Path(pictures) / f"histogram-{corner}.png")
        own = overall_median(entries)
        key = f"kit_median_error_{corner}_plain_pct"
        if key not in figures:
            raise HistogramError(f"signoff's report has no figure {key}")
        if abs(own - figures[key]) > AGREEMENT:
            raise HistogramError(f"{corner}: median of the reference table {own:.4f} % disagrees with "
                                 f"signoff's {figures[key]:.4f} %")
        table = class_figures(entries)
        disables += sum(table[("three-state disable", kind)][0] for kind in ("delay", "transition"))
        for klass in CLASSES:
            (delays, delay), (slews, slew) = table[(klass, "delay")], table[(klass, "transition")]
            lines.append(f"| {corner} | {klass} | {delays} | {median_text(delay)} | {slews} | "
                         f"{median_text(slew)} |")
    if not disables:
        lines += ["", "signoff's reference table held no three-state disable arc, so that class is empty at every "
                  "corner. Its comparison with the kit stands in pending row plinth:histogram-disable."]
    return lines + [""]


def shown(folder):
    folder = Path(folder).resolve()
    root = config.ROOT.resolve()
    return str(folder.relative_to(root)) if folder.is_relative_to(root) else folder.name


def median_text(value):
    return "no entry" if value is None else f"{value:.2f}"
