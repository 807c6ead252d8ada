# ----------------------------------------------------------------------
# compare.py
# Change of every table between corners
# ----------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..liberty.lookup import TableLookupError, bilinear
from ..liberty.model import DELAY_TABLES
from ..liberty.reader import TemplateError, number, parse_file, text, written_arcs

FLOOR_PS  = 40.0           # both values at least this for a percentage (specification, section 5)
EDGES     = ("rise", "fall")
# An external load is a printed total less a printed capacitance, which
# leaves up to 1e-5 of it from the grid's own value.
SAME_AXIS = 5e-5           # relative; one grid's axes agree to the printed digits
TOP       = 10             # rows of each largest-change table

PS_PER_UNIT = {"1ns": 1000.0, "1ps": 1.0}
FF_PER_UNIT = {"1,pf": 1000.0, "1,ff": 1.0}
UNITS       = ("time_unit", "capacitive_load_unit", "voltage_unit")

# Corner names follow the kit's pattern: kit, process, voltage with p for
# the point, temperature with m for minus.
CORNER  = re.compile(r"^(?P<kit>\w+?)_(?P<process>[a-z]+)_(?P<volts>\d+)p(?P<fraction>\d+)V_"
                     r"(?P<sign>m?)(?P<degrees>\d+)C$")
COMMENT = re.compile(r"^plinth-sheets, run (\S+)$")

PRESENT = "both"
ONLY_A  = "only in A"
ONLY_B  = "only in B"


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------

@dataclass
class Library:
    path:        Path
    name:        str
    kit:         str
    corner:      str
    process:     str
    voltage:     float
    temperature: float
    run:         str
    units:       dict
    arcs:        dict      # cell -> (related, pin, timing_type, when) -> table -> (index_1, loads, rows)
    capacitance: dict      # cell -> pin -> edge -> pF
    areas:       dict      # cell -> area, or None where the cell gives none
    pin_capacitance: dict  # cell -> pin -> its capacitance attribute
    group:       object    # the library as liberty-parser reads it

    @property
    def ps_per_unit(self):
        return PS_PER_UNIT[self.units["time_unit"]]

    @property
    def ff_per_unit(self):
        return FF_PER_UNIT[self.units["capacitive_load_unit"]]


def unit_text(value):
    return "".join(text(value).replace(" ", "").lower().split())


def read_library(path):
    """A written Liberty file: its corner, units, tables on external load and pin capacitances."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such library")
    library = parse_file(path, CompareError)
    if library.group_name != "library" or not library.args:
        raise CompareError(f"{path}: the top group is not a named library")
    name = text(library.args[0])
    match = CORNER.match(name)
    if not match:
        raise CompareError(f"{path}: library {name} does not name a corner as kit_process_1p20V_25C")

    voltage = float(f"{match['volts']}.{match['fraction']}")
    temperature = (-1 if match["sign"] else 1) * float(match["degrees"])
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise CompareError(f"{path}: {len(conditions)} operating_conditions groups, not one")
    try:
        stated = {key: number(conditions[0].get(key), f"operating_conditions {key}")
                  for key in ("voltage", "temperature")}
    except (TemplateError, TypeError) as error:
        raise CompareError(f"{path}: garbled operating_conditions ({error})")
    if abs(stated["voltage"] - voltage) > 1e-9 or abs(stated["temperature"] - temperature) > 1e-9:
        raise CompareError(f"{path}: operating conditions {stated['voltage']:g} V and {stated['temperature']:g} C "
                           f"do not match the name {name}")

    comment = library.get("comment")
    found = COMMENT.match(text(comment)) if comment is not None else None
    units = {}
    for key in UNITS:
        value = library.get(key)
        if value is None:
            raise CompareError(f"{path}: no {key}")
        units[key] = unit_text(value)
    if units["time_unit"] not in PS_PER_UNIT or units["capacitive_load_unit"] not in FF_PER_UNIT:
        raise CompareError(f"{path}: units {units['time_unit']} and {units['capacitive_load_unit']} are not "
                           "ones this comparison reads")

    arcs = written_arcs(library, path, CompareError)
    capacitance, areas, pin_capacitance = {}, {}, {}
    try:
        for cell in library.get_groups("cell"):
            name_of = text(cell.args[0])
            pins = capacitance.setdefault(name_of, {})
            area = cell.get("area")
            areas[name_of] = None if area is None else number(area, f"{name_of} area")
            plain = pin_capacitance.setdefault(name_of, {})
            for pin in cell.get_groups("pin"):
                if pin.get("capacitance") is not None:
                    plain[text(pin.args[0])] = number(pin.get("capacitance"),
                                                      f"{name_of}/{text(pin.args[0])} capacitance")
                # a pin without values per edge gives its one capacitance for both
                values = {edge: pin.get(f"{edge}_capacitance") for edge in EDGES}
                values = {edge: pin.get("capacitance") if value is None else value for edge, value in values.items()}
                if None not in values.values():
                    pins[text(pin.args[0])] = {edge: number(value, f"{text(cell.args[0])}/{text(pin.args[0])} "
                                                           f"{edge}_capacitance")
                                               for edge, value in values.items()}
    except TemplateError as error:
        raise CompareError(f"{path}: {error}")
    if not arcs:
        raise CompareError(f"{path}: no cell")
    return Library(path=path, name=name, kit=match["kit"], corner=name[len(match["kit"]) + 1:],
                   process=match["process"], voltage=voltage, temperature=temperature,
                   run=found.group(1) if found else "not named", units=units, arcs=arcs, capacitance=capacitance,
                   areas=areas, pin_capacitance=pin_capacitance, group=library)


def check_alike(libraries):
    """Libraries of one kit in one set of units; a trend's also of one process and temperature."""
    first = libraries[0]
    for other in libraries[1:]:
        if other.kit != first.kit:
            raise CompareError(f"{first.path.name} and {other.path.name} are libraries of two kits, "
                               f"{first.kit} and {other.kit}")
        for key in UNITS:
            if other.units[key] != first.units[key]:
                raise CompareError(f"{first.path.name} and {other.path.name} differ in {key}, "
                                   f"{first.units[key]} and {other.units[key]}")


def label(key):
    related, pin, timing_type, when = key
    return f"{related} to {pin} {timing_type}" + (f" when {when}" if when else "")


# ----------------------------------------------------------------------
# One entry
# ----------------------------------------------------------------------

NEGATIVE = "negative"
PERCENT  = "percent"
PS       = "ps"


def classify(a, b, ps_per_unit):
    """How the change of one entry is given: negative, percent of abs(A), or ps."""
    if a < 0 or b < 0:
        return NEGATIVE, None
    if abs(a) * ps_per_unit >= FLOOR_PS and abs(b) * ps_per_unit >= FLOOR_PS:
        return PERCENT, (b - a) / abs(a) * 100
    return PS, (b - a) * ps_per_unit


def same_axis(first, second):
    return len(first) == len(second) and all(abs(x - y) <= SAME_AXIS * max(abs(x), abs(y)) + 1e-12
                                             for x, y in zip(first, second))


def beyond(axis, value):
    slack = SAME_AXIS * max(abs(axis[0]), abs(axis[-1]))
    return value < axis[0] - slack or value > axis[-1] + slack


def on_points(table, reference, where):
    """A table's values on the reference table's slews and loads, looked up where its grid differs.

    Also gives the count of reference points past the table's grid, which
    the lookup extrapolates from the end interval, as OpenSTA does.
    """
    index_1, loads, rows = table
    slews, points, _ = reference
    if same_axis(index_1, slews) and same_axis(loads, points):
        return rows, False, 0
    outside = sum(beyond(index_1, slew) or beyond(loads, load) for slew in slews for load in points)
    try:
        return ([[bilinear(index_1, loads, rows, slew, load).value for load in points] for slew in slews], True,
                outside)
    except TableLookupError as error:
        raise CompareError(f"{where}: {error}")


# ----------------------------------------------------------------------
# Two libraries
# ----------------------------------------------------------------------

@dataclass
class TableChange:
    cell:        str
    key:         tuple      # (related, pin, timing_type, when)
    table:       str
    presence:    str = PRESENT
    looked_up:   bool = False
    extrapolated: int = 0   # entries of A past B's grid
    points:      int = 0
    percent:     list = field(default_factory=list)    # per cent
    picoseconds: list = field(default_factory=list)    # ps
    negative:    list = field(default_factory=list)    # (slew, load, A, B) in library units

    def sort_key(self):
        return (self.cell, self.key, self.table)


@dataclass
class PinChange:
    cell:     str
    pin:      str
    edge:     str
    a:        float | None  # fF
    b:        float | None  # fF

    @property
    def presence(self):
        return PRESENT if None not in (self.a, self.b) else (ONLY_A if self.b is None else ONLY_B)

    @property
    def change_pct(self):
        if self.presence != PRESENT or self.a == 0:
            return None
        return (self.b - self.a) / abs(self.a) * 100


@dataclass
class Comparison:
    a:       Library
    b:       Library
    tables:  list
    pins:    list
    cells:   dict       # presence -> cells present in one library only


def statistics(values):
    """Mean, least and greatest, or None for no value."""
    if not values:
        return None
    return sum(values) / len(values), min(values), max(values)


def compare_table(cell, key, table, a_table, b_table, ps_per_unit):
    where = f"{cell} {label(key)} {table}"
    b_rows, looked_up, extrapolated = on_points(b_table, a_table, where)
    slews, loads, a_rows = a_table
    change = TableChange(cell=cell, key=key, table=table, looked_up=looked_up, extrapolated=extrapolated,
                         points=len(slews) * len(loads))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            a, b = a_rows[i][j], b_rows[i][j]
            kind, value = classify(a, b, ps_per_unit)
            if kind == NEGATIVE:
                change.negative.append((slew, load, a, b))
            elif kind == PERCENT:
                change.percent.append(value)
            else:
                change.picoseconds.append(value)
    return change


def compare(a, b):
    """Every table and pin capacitance of B set beside A's."""
    check_alike([a, b])
    tables, pins = [], []
    cells = {ONLY_A: sorted(set(a.arcs) - set(b.arcs)), ONLY_B: sorted(set(b.arcs) - set(a.arcs))}
    for cell in sorted(set(a.arcs) & set(b.arcs)):
        a_arcs, b_arcs = a.arcs[cell], b.arcs[cell]
        for key in sorted(set(a_arcs) | set(b_arcs)):
            names = set(a_arcs.get(key, {})) | set(b_arcs.get(key, {}))
            for table in [name for name in DELAY_TABLES if name in names]:
                in_a, in_b = table in a_arcs.get(key, {}), table in b_arcs.get(key, {})
                if in_a and in_b:
                    tables.append(compare_table(cell, key, table, a_arcs[key][table], b_arcs[key][table],
                                                a.ps_per_unit))
                else:
                    tables.append(TableChange(cell=cell, key=key, table=table, presence=ONLY_A if in_a else ONLY_B))
        a_pins, b_pins = a.capacitance.get(cell, {}), b.capacitance.get(cell, {})
        for pin in sorted(set(a_pins) | set(b_pins)):
            for edge in EDGES:
                found = [None if pin not in side else side[pin][edge] * library.ff_per_unit
                         for side, library in ((a_pins, a), (b_pins, b))]
                pins.append(PinChange(cell, pin, edge, *found))
    return Comparison(a=a, b=b, tables=sorted(tables, key=TableChange.sort_key), pins=pins, cells=cells)


# ----------------------------------------------------------------------
# Output of two libraries
# ----------------------------------------------------------------------

def figure(value, places=2):
    return "" if value is None else f"{value:.{places}f}"


def table_row(change):
    related, pin, timing_type, when = change.key
    percent, picoseconds = statistics(change.percent), statistics(change.picoseconds)
    return [change.cell, related, pin, timing_type, when, change.table, change.presence,
            "looked up" if change.looked_up else ("same" if change.presence == PRESENT else ""),
            change.extrapolated, change.points, len(change.percent), *(figure(v) for v in (percent or (None,) * 3)),
            len(change.picoseconds), *(figure(v) for v in (picoseconds or (None,) * 3)), len(change.negative)]


TABLE_COLUMNS = ["cell", "related_pin", "pin", "timing_type", "when", "table", "presence", "grid", "extrapolated",
                 "points",
                 "percent_points", "mean_pct", "min_pct", "max_pct", "ps_points", "mean_ps", "min_ps", "max_ps",
                 "negative_points"]
PIN_COLUMNS   = ["cell", "pin", "edge", "presence", "a_ff", "b_ff", "change_ff", "change_pct"]
NEGATIVE_COLUMNS = ["cell", "related_pin", "pin", "timing_type", "when", "table", "slew", "load", "a", "b"]


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def write_comparison(comparison, out):
    """changes.csv, capacitance.csv, negative.csv and summary.md of one comparison."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "changes.csv", TABLE_COLUMNS, [table_row(change) for change in comparison.tables])
    write_csv(out / "capacitance.csv", PIN_COLUMNS,
              [[p.cell, p.pin, p.edge, p.presence, figure(p.a, 4), figure(p.b, 4),
                figure(None if p.presence != PRESENT else p.b - p.a, 4), figure(p.change_pct)]
               for p in comparison.pins])
    write_csv(out / "negative.csv", NEGATIVE_COLUMNS,
              [[c.cell, *c.key, c.table, f"{slew:g}", f"{load:g}", f"{a:g}", f"{b:g}"]
               for c in comparison.tables for slew, load, a, b in c.negative])
    plots = plot_comparison(comparison, out)
    (out / "summary.md").write_text(summary(comparison, plots))
    return record(comparison, plots)


def by_table(comparison):
    """Mean, least and greatest per cent change and the entry counts of each table kind."""
    found = {}
    for table in DELAY_TABLES:
        changes = [c for c in comparison.tables if c.table == table and c.presence == PRESENT]
        percent = [value for c in changes for value in c.percent]
        picoseconds = [value for c in changes for value in c.picoseconds]
        found[table] = dict(percent=statistics(percent), percent_points=len(percent),
                            ps=statistics(picoseconds), ps_points=len(picoseconds),
                            negative=sum(len(c.negative) for c in changes))
    return found


def largest(comparison, count=TOP):
    """Tables of largest mean per cent change in magnitude; a tie goes to the first in name order."""
    found = [c for c in comparison.tables if c.percent]
    return sorted(found, key=lambda c: (-abs(statistics(c.percent)[0]), c.sort_key()))[:count]


def record(comparison, plots):
    """The figures a run report takes from one comparison."""
    worst = largest(comparison, 1)
    return dict(a=comparison.a.corner, b=comparison.b.corner, a_run=comparison.a.run, b_run=comparison.b.run,
                tables={name: {key: (list(value) if isinstance(value, tuple) else value)
                               for key, value in entry.items()} for name, entry in by_table(comparison).items()},
                largest=None if not worst else dict(cell=worst[0].cell, arc=label(worst[0].key),
                                                    table=worst[0].table,
                                                    mean_pct=statistics(worst[0].percent)[0]),
                only=[f"{c.cell} {label(c.key)} {c.table} ({c.presence})"
                      for c in comparison.tables if c.presence != PRESENT]
                + [f"{cell} ({presence})" for presence, cells in comparison.cells.items() for cell in cells]
                + [f"{p.cell}/{p.pin} {p.edge}_capacitance ({p.presence})"
                   for p in comparison.pins if p.presence != PRESENT],
                looked_up=sum(c.looked_up for c in comparison.tables),
                extrapolated=sum(c.extrapolated for c in comparison.tables), plots=[str(p.name) for p in plots])


def summary(comparison, plots):
    a, b = comparison.a, comparison.b
    lines = [f"# Comparison of {a.corner} and {b.corner}", "",
             f"Generated by `plinth compare` from the written libraries of {a.corner} (run {a.run}) and "
             f"{b.corner} (run {b.run}). Do not edit; run it again.", "",
             "## 1. Method", "",
             f"Each table entry of B is set beside the same entry of A, on A's slews and external loads. A change "
             f"is given in per cent of abs(A) where both values are at least {FLOOR_PS:g} ps, and in ps "
             "elsewhere. An entry where either value is negative is listed apart in negative.csv and kept out "
             "of every mean and extreme. "
             + (f"B was looked up on A's points in {sum(c.looked_up for c in comparison.tables)} tables whose "
                f"grids differ, and {sum(c.extrapolated for c in comparison.tables)} of those points lay past B's "
                "grid, where the lookup extrapolates from its end interval as OpenSTA does."
                if any(c.looked_up for c in comparison.tables)
                else "Every table of B lies on A's grid."), "",
             "## 2. Change by table", "",
             "The table below gives the change of every entry of each table kind over all cells and arcs.", "",
             "| Table | Entries in % | Mean (%) | Least (%) | Greatest (%) | Entries in ps | Mean (ps) "
             "| Least (ps) | Greatest (ps) | Negative |",
             "|-------|--------------|----------|-----------|--------------|---------------|-----------"
             "|------------|---------------|----------|"]
    for table, entry in by_table(comparison).items():
        percent, picoseconds = entry["percent"] or (None,) * 3, entry["ps"] or (None,) * 3
        lines.append(f"| {table} | {entry['percent_points']} | " + " | ".join(figure(v) for v in percent)
                     + f" | {entry['ps_points']} | " + " | ".join(figure(v) for v in picoseconds)
                     + f" | {entry['negative']} |")

    lines += ["", "## 3. Largest changes", "",
              f"The table below gives the {TOP} tables of largest mean change in per cent, over their entries "
              "in per cent. changes.csv holds every table.", "",
              "| Cell | Arc | Table | Mean (%) | Least (%) | Greatest (%) | Entries in % |",
              "|------|-----|-------|----------|-----------|--------------|--------------|"]
    for change in largest(comparison):
        mean, least, greatest = statistics(change.percent)
        lines.append(f"| {change.cell} | {label(change.key)} | {change.table} | {mean:+.2f} | {least:+.2f} | "
                     f"{greatest:+.2f} | {len(change.percent)} of {change.points} |")

    present = [p for p in comparison.pins if p.change_pct is not None]
    lines += ["", "## 4. Pin capacitance", "",
              f"The table below gives the {min(TOP, len(present))} pin capacitances of largest change. "
              "capacitance.csv holds every pin and edge.", "",
              "| Cell | Pin | Edge | A (fF) | B (fF) | Change (%) |",
              "|------|-----|------|--------|--------|------------|"]
    for pin in sorted(present, key=lambda p: (-abs(p.change_pct), p.cell, p.pin, p.edge))[:TOP]:
        lines.append(f"| {pin.cell} | {pin.pin} | {pin.edge} | {pin.a:.4f} | {pin.b:.4f} | {pin.change_pct:+.2f} |")

    negative = [c for c in comparison.tables if c.negative]
    lines += ["", "## 5. Negative entries", ""]
    if negative:
        lines += ["The tables below hold entries where either value is negative, kept out of every mean. "
                  "negative.csv lists each entry.", "",
                  "| Cell | Arc | Table | Entries |", "|------|-----|-------|---------|"]
        lines += [f"| {c.cell} | {label(c.key)} | {c.table} | {len(c.negative)} |" for c in negative]
    else:
        lines.append("No entry of either library is negative.")

    only = record(comparison, plots)["only"]
    lines += ["", "## 6. Present in one library only", ""]
    lines += ([f"- {item}" for item in only] if only else ["Every cell, arc, table and pin is in both libraries."])
    lines += ["", "## 7. Plots", ""]
    lines += ([f"Each cell's mean, least and greatest change in per cent of every arc and table is plotted in "
               f"{', '.join(p.name for p in plots)}."] if plots else ["No table has an entry in per cent to plot."])
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Voltage trend
# ----------------------------------------------------------------------

@dataclass
class TableTrend:
    cell:       str
    key:        tuple
    table:      str
    points:     int
    qualifying: int
    changes:    list       # mean per cent change at each voltage, or None where none qualifies
    extrapolated: int = 0  # reference points past another library's grid, over all libraries
    slope:      float | None = None      # per cent per volt
    intercept:  float | None = None
    residual:   float | None = None      # RMS, per cent

    def sort_key(self):
        return (self.cell, self.key, self.table)


@dataclass
class Trend:
    libraries: list        # by voltage
    reference: Library
    tables:    list
    pins:      list        # (cell, pin, edge, changes, slope, intercept, residual)
    missing:   list        # tables or pins absent from some library


def fit(voltages, values):
    """Least-squares line through the points: slope, intercept and RMS residual."""
    if len(voltages) != len(values) or len(voltages) < 3:
        raise CompareError(f"a fit needs three or more points, not {len(values)}")
    count = len(voltages)
    mean_x, mean_y = sum(voltages) / count, sum(values) / count
    spread = sum((x - mean_x) ** 2 for x in voltages)
    if spread == 0:
        raise CompareError("a fit needs two different voltages at least")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(voltages, values)) / spread
    intercept = mean_y - slope * mean_x
    residual = math.sqrt(sum((y - intercept - slope * x) ** 2 for x, y in zip(voltages, values)) / count)
    return slope, intercept, residual


def trend(libraries, reference=None):
    """Mean per cent change of each table against the reference library, and its line in voltage.

    Only entries that qualify for a percentage in every library count, so
    that each voltage's mean is over the same entries.
    """
    if len(libraries) < 3:
        raise CompareError(f"a trend needs three or more libraries, not {len(libraries)}")
    check_alike(libraries)
    first = libraries[0]
    for other in libraries[1:]:
        if (other.process, other.temperature) != (first.process, first.temperature):
            raise CompareError(f"a trend needs libraries that differ only in voltage; {other.corner} is not "
                               f"{first.process} at {first.temperature:g} C")
    voltages = [library.voltage for library in libraries]
    if len(set(voltages)) != len(voltages):
        raise CompareError(f"two libraries at one voltage: {', '.join(library.corner for library in libraries)}")
    ordered = sorted(libraries, key=lambda library: library.voltage)
    reference = reference or first
    if reference not in ordered:
        raise CompareError(f"reference {reference.corner} is not one of the libraries")
    voltages = [library.voltage for library in ordered]

    tables, missing = [], []
    for cell in sorted(set().union(*(library.arcs for library in ordered))):
        keys = set().union(*(library.arcs.get(cell, {}) for library in ordered))
        for key in sorted(keys):
            for table in DELAY_TABLES:
                found = [library.arcs.get(cell, {}).get(key, {}).get(table) for library in ordered]
                if all(item is None for item in found):
                    continue
                if any(item is None for item in found):
                    absent = [library.corner for library, item in zip(ordered, found) if item is None]
                    missing.append(f"{cell} {label(key)} {table} (not in {', '.join(absent)})")
                    continue
                tables.append(table_trend(cell, key, table, ordered, found, reference, voltages))

    pins = []
    for cell in sorted(set().union(*(library.capacitance for library in ordered))):
        for pin in sorted(set().union(*(library.capacitance.get(cell, {}) for library in ordered))):
            values = [library.capacitance.get(cell, {}).get(pin) for library in ordered]
            if any(value is None for value in values):
                missing.append(f"{cell}/{pin} capacitance")
                continue
            base = reference.capacitance[cell][pin]
            for edge in EDGES:
                if base[edge] == 0:
                    missing.append(f"{cell}/{pin} {edge}_capacitance, which is 0 at {reference.corner}")
                    continue
                changes = [(value[edge] - base[edge]) / abs(base[edge]) * 100 for value in values]
                pins.append((cell, pin, edge, changes, *fit(voltages, changes)))
    return Trend(libraries=ordered, reference=reference, tables=tables, pins=pins, missing=missing)


def table_trend(cell, key, table, libraries, tables, reference, voltages):
    where = f"{cell} {label(key)} {table}"
    base = tables[libraries.index(reference)]
    slews, loads, base_rows = base
    looked = [on_points(item, base, where) for item in tables]
    rows = [row for row, _, _ in looked]
    ps_per_unit = reference.ps_per_unit
    qualifying = [(i, j) for i in range(len(slews)) for j in range(len(loads))
                  if all(classify(base_rows[i][j], row[i][j], ps_per_unit)[0] == PERCENT for row in rows)]
    found = TableTrend(cell=cell, key=key, table=table, points=len(slews) * len(loads), qualifying=len(qualifying),
                       changes=[None] * len(libraries), extrapolated=sum(outside for _, _, outside in looked))
    if not qualifying:
        return found
    found.changes = [sum((row[i][j] - base_rows[i][j]) / abs(base_rows[i][j]) * 100 for i, j in qualifying)
                     / len(qualifying) for row in rows]
    found.slope, found.intercept, found.residual = fit(voltages, found.changes)
    return found


TREND_COLUMNS = ["cell", "related_pin", "pin", "timing_type", "when", "table", "points", "qualifying",
                 "extrapolated"]


def write_trend(result, out):
    """trend.csv, trend_capacitance.csv, trend.md and one plot a cell."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    corners = [library.corner for library in result.libraries]
    write_csv(out / "trend.csv", TREND_COLUMNS + [f"change_pct_{c}" for c in corners]
              + ["slope_pct_per_v", "intercept_pct", "residual_pct"],
              [[t.cell, *t.key, t.table, t.points, t.qualifying, t.extrapolated, *(figure(v, 3) for v in t.changes),
                figure(t.slope, 3), figure(t.intercept, 3), figure(t.residual, 3)] for t in result.tables])
    write_csv(out / "trend_capacitance.csv", ["cell", "pin", "edge"] + [f"change_pct_{c}" for c in corners]
              + ["slope_pct_per_v", "intercept_pct", "residual_pct"],
              [[cell, pin, edge, *(figure(v, 3) for v in changes), figure(slope, 3), figure(intercept, 3),
                figure(residual, 3)] for cell, pin, edge, changes, slope, intercept, residual in result.pins])
    plots = plot_trend(result, out)
    (out / "trend.md").write_text(trend_summary(result, plots))
    return trend_record(result, plots)


def fitted_range(result):
    return f"{result.libraries[0].voltage:.2f} to {result.libraries[-1].voltage:.2f} V"


def trend_rows(result):
    """Per cell and table kind: tables fitted, mean slope, greatest RMS residual and the qualifying share."""
    found = []
    for cell in sorted({t.cell for t in result.tables}):
        for table in DELAY_TABLES:
            mine = [t for t in result.tables if t.cell == cell and t.table == table]
            fitted = [t for t in mine if t.slope is not None]
            if not mine:
                continue
            found.append(dict(cell=cell, table=table, tables=len(mine), fitted=len(fitted),
                              slope=sum(t.slope for t in fitted) / len(fitted) if fitted else None,
                              residual=max(t.residual for t in fitted) if fitted else None,
                              qualifying=sum(t.qualifying for t in mine), points=sum(t.points for t in mine)))
    return found


def trend_record(result, plots):
    return dict(corners=[library.corner for library in result.libraries],
                runs={library.corner: library.run for library in result.libraries},
                reference=result.reference.corner, range=fitted_range(result), rows=trend_rows(result),
                unfitted=[f"{t.cell} {label(t.key)} {t.table}" for t in result.tables if t.slope is None],
                missing=result.missing, plots=[p.name for p in plots])


def trend_summary(result, plots):
    reference = result.reference
    corners = ", ".join(f"{library.corner} (run {library.run})" for library in result.libraries)
    lines = [f"# Voltage trend of {reference.process} at {reference.temperature:g} C", "",
             f"Generated by `plinth compare` from the written libraries of {corners}. Do not edit; run it again.",
             "", "## 1. Method", "",
             f"Each table's change is the mean per cent change from {reference.corner} over the entries that are at "
             f"least {FLOOR_PS:g} ps and not negative in every library, so that each voltage's mean is over the "
             f"same entries. A least-squares line is fitted to the changes against voltage from "
             f"{fitted_range(result)}, the reference included at 0 %. Its slope is in per cent per volt and its "
             "residual is the RMS distance of the changes from the line. trend.csv holds every table and "
             "trend_capacitance.csv every pin and edge. "
             + (f"{sum(t.extrapolated for t in result.tables)} reference points lay past another library's grid, "
                "where its lookup extrapolates from the end interval as OpenSTA does."
                if any(t.extrapolated for t in result.tables) else
                "No reference point lay past another library's grid."), "",
             "## 2. Trend by cell", "",
             "The table below gives, for each cell and table kind, the tables fitted, their mean slope, the "
             "greatest residual, and the entries that qualify at every voltage.", "",
             "| Cell | Table | Tables fitted | Mean slope (%/V) | Greatest residual (%) | Qualifying entries |",
             "|------|-------|---------------|------------------|-----------------------|--------------------|"]
    for row in trend_rows(result):
        lines.append(f"| {row['cell']} | {row['table']} | {row['fitted']} of {row['tables']} | "
                     f"{figure(row['slope'])} | {figure(row['residual'])} | {row['qualifying']} of {row['points']} |")
    unfitted = [t for t in result.tables if t.slope is None]
    lines += ["", "## 3. Tables not fitted", ""]
    if unfitted or result.missing:
        lines += ["The tables below have no entry that qualifies at every voltage, or are absent from a library, "
                  "so they have no line.", ""]
        lines += [f"- {t.cell} {label(t.key)} {t.table}: no entry qualifies at every voltage" for t in unfitted]
        lines += [f"- {item}" for item in result.missing]
    else:
        lines.append("Every table of every library has a line.")
    lines += ["", "## 4. Plots", ""]
    lines.append(f"The default and three-state arcs of each cell are plotted in {', '.join(p.name for p in plots)}, "
                 "the changes as points and the fitted lines dashed. The `when` arcs are in trend.csv."
                 if plots else "No table has a line to plot.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# The comparisons of a set
# ----------------------------------------------------------------------

def pair_name(first, second):
    return f"{first}-{second}"


def compare_set(library, set_name, sheets, out):
    """The pairs and the voltage trend that a set of the library description names."""
    from ..folders import liberty_path, shown
    chosen = library.set(set_name)
    pairs, series = chosen.get("compare", []), chosen.get("trend", [])
    if not pairs and not series:
        raise CompareError(f"set {set_name} names no comparison and no trend")
    out = Path(out)
    read = {}

    def library_of(corner):
        if corner not in read:
            read[corner] = read_library(liberty_path(library.corner(corner), sheets))
        return read[corner]

    found = dict(set=set_name, pairs=[], trend=None)
    for first, second in pairs:
        found["pairs"].append(dict(write_comparison(compare(library_of(first), library_of(second)),
                                                    out / pair_name(first, second)),
                                   folder=shown(out / pair_name(first, second))))
    if series:
        found["trend"] = dict(write_trend(trend([library_of(corner) for corner in series]), out / "trend"),
                              folder=shown(out / "trend"))
    return found


def set_lines(found):
    """The figures of a set's comparisons for a run report."""
    try:
        lines = ["The table below gives, for each pair of corners the set compares, the change of every entry of "
                 f"each table kind over all cells and arcs, in per cent where both values are at least "
                 f"{FLOOR_PS:g} ps and in ps elsewhere. Negative entries are counted apart.", "",
                 "| A | B | Table | Mean (%) | Least (%) | Greatest (%) | Entries in % | Mean (ps) | Entries in ps "
                 "| Negative |",
                 "|---|---|-------|----------|-----------|--------------|--------------|-----------|---------------"
                 "|----------|"]
        for pair in found["pairs"]:
            for table, entry in pair["tables"].items():
                percent = entry["percent"] or (None,) * 3
                picoseconds = entry["ps"] or (None,)
                lines.append(f"| {pair['a']} | {pair['b']} | {table} | "
                             + " | ".join(figure(v) for v in percent)
                             + f" | {entry['percent_points']} | {figure(picoseconds[0])} | {entry['ps_points']} "
                             f"| {entry['negative']} |")
        lines.append("")
        for pair in found["pairs"]:
            worst, only = pair["largest"], pair["only"]
            text = (f"From {pair['a']} to {pair['b']} the largest mean change was {worst['mean_pct']:+.2f} % on "
                    f"{worst['cell']} {worst['arc']} {worst['table']}." if worst else
                    f"From {pair['a']} to {pair['b']} no table had an entry in per cent.")
            text += (f" Present in one library only: {'; '.join(only)}." if only
                     else " Every cell, arc and table is in both libraries.")
            lines.append(text + f" Its CSV files, summary and plots are in {pair['folder']}.")
        series = found.get("trend")
        if series:
            lines += ["", f"The voltage trend of {', '.join(series['corners'])} was fitted from {series['range']} "
                      f"against {series['reference']}, with {len(series['unfitted'])} tables unfitted and "
                      f"{len(series['missing'])} absent from some library. Its report is in {series['folder']}."]
    except (KeyError, TypeError, IndexError) as error:
        raise CompareError(f"garbled comparison record ({type(error).__name__}: {error})")
    return lines


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

SIZE    = (10.0, 4.8)        # inches
DPI     = 80
COLOURS = {"delay": "tab:blue", "transition": "tab:orange"}


def _figure():
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    figure_ = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure_)
    return figure_


def plot_comparison(comparison, out):
    """Per cell, the mean, least and greatest change in per cent of every arc and table."""
    plots = []
    for cell in sorted({c.cell for c in comparison.tables if c.percent}):
        mine = [c for c in comparison.tables if c.cell == cell and c.percent]
        figure_ = _figure()
        axes = figure_.add_subplot(1, 1, 1)
        shown = set()
        for position, change in enumerate(mine):
            mean, least, greatest = statistics(change.percent)
            kind = "delay" if change.table.startswith("cell") else "transition"
            axes.errorbar([mean], [position], xerr=[[mean - least], [greatest - mean]], fmt="o", capsize=3,
                          color=COLOURS[kind], label=None if kind in shown else kind)
            shown.add(kind)
        axes.set_yticks(range(len(mine)))
        axes.set_yticklabels([f"{label(c.key)} {c.table}" for c in mine], fontsize=6)
        axes.axvline(0.0, color="grey", linewidth=0.8)
        axes.set_xlabel(f"change from {comparison.a.corner} to {comparison.b.corner} (%)")
        axes.set_title(f"{cell}: mean, least and greatest change of entries of at least {FLOOR_PS:g} ps", fontsize=9)
        axes.legend(fontsize=7)
        figure_.set_size_inches(SIZE[0], max(SIZE[1], 0.16 * len(mine) + 1.2))
        figure_.tight_layout()
        path = Path(out) / f"change-{cell}.png"
        figure_.savefig(path)
        plots.append(path)
    return plots


def plot_trend(result, out):
    """Per cell, the change of each default and three-state arc's tables against voltage, with its line."""
    plots = []
    voltages = [library.voltage for library in result.libraries]
    for cell in sorted({t.cell for t in result.tables if t.slope is not None}):
        mine = [t for t in result.tables if t.cell == cell and t.slope is not None and not t.key[3]]
        if not mine:
            continue
        figure_ = _figure()
        panels = {"delay": figure_.add_subplot(1, 2, 1), "transition": figure_.add_subplot(1, 2, 2)}
        for number, item in enumerate(mine):
            axes = panels["delay" if item.table.startswith("cell") else "transition"]
            colour = f"C{number % 10}"
            axes.plot(voltages, item.changes, "o", color=colour,
                      label=f"{item.key[0]} to {item.key[1]} {item.key[2].replace('three_state_', '')} {item.table}")
            axes.plot(voltages, [item.intercept + item.slope * v for v in voltages], "--", color=colour,
                      linewidth=0.8)
        for name, axes in panels.items():
            axes.axhline(0.0, color="grey", linewidth=0.8)
            axes.set_xlabel("VDD (V)")
            axes.set_ylabel(f"{name} change from {result.reference.corner} (%)")
            if axes.get_legend_handles_labels()[1]:
                axes.legend(fontsize=6)
        figure_.suptitle(f"{cell}, {result.reference.process} at {result.reference.temperature:g} C, fitted "
                         f"{fitted_range(result)}", fontsize=9)
        figure_.tight_layout()
        path = Path(out) / f"trend-{cell}.png"
        figure_.savefig(path)
        plots.append(path)
    return plots
