# ----------------------------------------------------------------------
# average.py
# Mean of a table over an index range
# ----------------------------------------------------------------------

from dataclasses import dataclass, fields
from pathlib import Path

from ..liberty.lookup import TableLookupError, bilinear, linear
from ..liberty.model import DELAY_TABLES, arc_key
from ..liberty.reader import written_arcs
from .compare import CompareError, read_library, same_axis, write_csv

CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLES            = DELAY_TABLES + CONSTRAINT_TABLES


class AverageError(Exception):
    pass


# ----------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Span:
    low:       float
    high:      float
    positions: tuple       # grid points inside, counted from 1


def positions(text_range, axis, name, where):
    """A range I:J of positions counted from 1, inclusive, on an axis."""
    try:
        first, last = (int(word) for word in str(text_range).split(":"))
    except ValueError:
        raise AverageError(f"{name} range {text_range!r} is not I:J with whole numbers")
    if not 1 <= first <= last <= len(axis):
        raise AverageError(f"{name} range {first}:{last} lies outside the {len(axis)} points of {where}")
    return Span(axis[first - 1], axis[last - 1], tuple(range(first, last + 1)))


def values(low, high, axis, name, where):
    """A range of values in library units, which must lie within the axis."""
    if low > high:
        raise AverageError(f"{name} range {low:g}:{high:g} runs backwards")
    if not (at_least(low, axis[0]) and at_least(axis[-1], high)):
        raise AverageError(f"{name} range {low:g}:{high:g} lies outside {axis[0]:g} to {axis[-1]:g} of {where}")
    inside = tuple(index + 1 for index, value in enumerate(axis) if at_least(value, low) and at_least(high, value))
    return Span(low, high, inside)


# A three-state output's external load is a printed total less a printed
# capacitance, so it lies up to 1e-5 of itself from the value asked for.
def at_least(value, bound):
    return value >= bound or same_axis((value,), (bound,))


def value_range(text_range, name):
    try:
        low, high = (float(word) for word in str(text_range).split(":"))
    except ValueError:
        raise AverageError(f"{name} range {text_range!r} is not LOW:HIGH in library units")
    return low, high


def pieces(axis, span):
    """The span cut at every grid point inside it, as (start, end, weight)."""
    cuts = [span.low] + [value for value in axis if span.low < value < span.high] + [span.high]
    if span.high == span.low:
        return [(span.low, span.low, 1.0)]
    return [(start, end, end - start) for start, end in zip(cuts, cuts[1:])]


# ----------------------------------------------------------------------
# Means
# ----------------------------------------------------------------------
# A bilinear surface is linear along each axis inside a grid cell, so its
# mean over a rectangle inside one cell is its value at the rectangle's
# centre. The area mean adds those rectangles, and so does not depend on
# where the grid points lie, only on the surface.

def entry_mean(rows, first, second):
    entries = [rows[i - 1][j - 1] for i in first.positions for j in second.positions] if second is not None \
        else [rows[i - 1] for i in first.positions]
    return (sum(entries) / len(entries) if entries else None), len(entries)


def area_mean(table, first, second):
    index_1, index_2, rows = table
    total = weights = 0.0
    try:
        for start, end, weight in pieces(index_1, first):
            middle = (start + end) / 2
            if second is None:
                total += weight * linear(index_1, rows, middle).value
                weights += weight
                continue
            for low, high, other in pieces(index_2, second):
                total += weight * other * bilinear(index_1, index_2, rows, middle, (low + high) / 2).value
                weights += weight * other
    except TableLookupError as error:
        raise AverageError(str(error))
    return total / weights


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

@dataclass
class Row:
    corner:      str
    run:         str
    cell:        str
    related_pin: str
    pin:         str
    timing_type: str
    when:        str
    table:       str
    area:        float
    related_pin_capacitance: float
    grid:        str
    index_1:     str       # positions covered, I:J
    index_1_values: str
    index_2:     str
    index_2_values: str
    entries:     int
    mean:        float | None
    area_mean:   float


COLUMNS = [item.name for item in fields(Row)]


def covered(span):
    return f"{span.positions[0]}:{span.positions[-1]}" if span.positions else "none"


def shown_values(axis, span):
    return " ".join(f"{axis[index - 1]:g}" for index in span.positions)


def grid_name(cell, key, table, grids, grid_runs):
    """The committed grid the table lies on, by the run that made it."""
    index_1, index_2, _ = table
    arc = arc_key(*key[:3])
    committed = grids.get((cell, arc))
    if committed is None:
        return "no committed grid"
    slews, loads = committed
    if not same_axis(slews, index_1) or (index_2 is not None and not same_axis(loads, index_2)):
        return "not the committed grid"
    return f"refine run {grid_runs.get((cell, arc)) or 'not named'}"


def rows(libraries, table, index_1=None, index_2=None, slew=None, load=None, cells=None, description=None):
    """One row per library, cell, arc and when: the mean of a table over an index range.

    Ranges are I:J positions counted from 1 and inclusive (index_1,
    index_2) or LOW:HIGH values in library units (slew, load), the load
    being the external load. Each of cells, where given, must hold the
    table in every library, and only they get rows.
    """
    from .. import config
    if table not in TABLES:
        raise AverageError(f"unknown table {table}; known: {', '.join(TABLES)}")
    if (index_1 is None) == (slew is None):
        raise AverageError("give the first axis's range once, by --index-1 or by --slew")
    if index_2 is not None and load is not None:
        raise AverageError("give the second axis's range once, by --index-2 or by --load")
    description = description or config.load()
    found = []
    for path in libraries:
        try:
            library = read_library(path)
        except CompareError as error:
            raise AverageError(str(error))
        tables = written_arcs(library.group, library.path, AverageError, names=(table,))
        held = [(cell, key) for cell, arcs_of in tables.items() for key, named in arcs_of.items() if table in named]
        if not held:
            raise AverageError(f"{library.path}: no arc holds {table}")
        for wanted in cells or []:
            if not any(cell == wanted for cell, _ in held):
                raise AverageError(f"{library.path}: {wanted} holds no {table}")
        for cell, key in sorted(held):
            if cells and cell not in cells:
                continue
            found.append(row(library, cell, key, table, tables[cell][key][table],
                             index_1, index_2, slew, load, description))
    return found


def row(library, cell, key, table, values_of, index_1, index_2, slew, load, description):
    where = f"{library.corner} {cell} {key[0]} to {key[1]} {key[2]}" + (f" when {key[3]}" if key[3] else "") + \
        f" {table}"
    first_axis, second_axis, table_rows = values_of
    one_dimensional = second_axis is None
    if one_dimensional and (index_2 is not None or load is not None):
        raise AverageError(f"{where} has one axis, so it takes no second range")
    if not one_dimensional and index_2 is None and load is None:
        raise AverageError(f"{where} has two axes, so it needs --index-2 or --load")
    first = positions(index_1, first_axis, "index_1", where) if index_1 is not None else \
        values(*value_range(slew, "slew"), first_axis, "slew", where)
    second = None
    if not one_dimensional:
        second = positions(index_2, second_axis, "index_2", where) if index_2 is not None else \
            values(*value_range(load, "load"), second_axis, "load", where)
    mean, entries = entry_mean(table_rows, first, second)
    area, pins = library.areas[cell], library.pin_capacitance[cell]
    if area is None:
        raise AverageError(f"{where}: the cell has no area")
    if key[0] not in pins:
        raise AverageError(f"{where}: related pin {key[0]} has no capacitance")
    return Row(corner=library.corner, run=library.run, cell=cell, related_pin=key[0], pin=key[1],
               timing_type=key[2], when=key[3], table=table, area=area, related_pin_capacitance=pins[key[0]],
               grid=grid_name(cell, key, values_of, description.grids, description.grid_runs),
               index_1=covered(first), index_1_values=shown_values(first_axis, first),
               index_2="" if second is None else covered(second),
               index_2_values="" if second is None else shown_values(second_axis, second),
               entries=entries, mean=mean, area_mean=area_mean(values_of, first, second))


def write_rows(found, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_csv(path, COLUMNS, [["" if value is None else (f"{value:.6g}" if isinstance(value, float) else value)
                               for value in (getattr(item, name) for name in COLUMNS)] for item in found])
    return path


def average_set(library, set_name, sheets, out):
    """The averages that the library description names, for every corner of a set; CSV paths by table."""
    from ..folders import liberty_path
    paths = [liberty_path(library.corner(corner), sheets) for corner in library.set(set_name)["corners"]]
    settings = library.average
    return {table: write_rows(rows(paths, table, slew=settings["slew"], load=settings["load"], description=library),
                              Path(out) / f"{table}.csv")
            for table in settings["tables"]}
