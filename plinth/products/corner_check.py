# ----------------------------------------------------------------------
# corner_check.py
# Generated corner against its direct characterisation
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from ..liberty.model import arc_key
from ..liberty.reader import text
from ..studies.histogram import CLASSES, HistogramError, arc_class as histogram_class
from .compare import CompareError, check_alike, read_library, same_axis

BOUND_PCT = 5.0            # unseen points (specification, section 7)
BOUND_PS  = 2.0            # whichever is larger
DELAY     = ("cell_rise", "cell_fall")
SLEW      = ("rise_transition", "fall_transition")
CAPACITANCE = "pin capacitance"


class CheckError(Exception):
    pass


def allowance_ps(reference_ps):
    """The unseen-point bound at a reference value, 5 % of it or 2 ps, whichever is larger."""
    return max(BOUND_PCT / 100 * abs(reference_ps), BOUND_PS)


def delay_share(value, reference):
    """A time's difference from its reference over the bound, both in ns; a value that is no number misses."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        return math.inf
    return abs(value - reference) * 1000.0 / allowance_ps(reference * 1000.0)


@dataclass
class Entry:
    cell:      str
    key:       tuple       # (related, pin, timing_type, when), or (pin, edge) for a capacitance
    table:     str
    slew:      float
    load:      float
    generated: float       # ns or pF
    direct:    float

    @property
    def difference_ps(self):
        return (self.generated - self.direct) * 1000.0

    @property
    def error_pct(self):
        return (self.generated - self.direct) / abs(self.direct) * 100 if self.direct else None

    @property
    def share(self):
        """Error over its bound; above 1 misses, and a value that is no number misses."""
        if not (math.isfinite(self.generated) and math.isfinite(self.direct)):
            return math.inf
        if self.table == CAPACITANCE:
            if self.direct == 0:
                return 0.0 if self.generated == 0 else float("inf")
            return abs(self.error_pct) / BOUND_PCT
        return delay_share(self.generated, self.direct)

    def order(self):
        return (self.cell, self.key, self.table, self.slew, self.load)

    def where(self):
        if self.table == CAPACITANCE:
            pin, edge = self.key
            return f"{self.cell} {pin} {edge}_capacitance"
        related, pin, timing_type, when = self.key
        arc = f"{related} to {pin} {timing_type}" + (f" when {when}" if when else "")
        return f"{self.cell} {arc} {self.table} at {self.slew:g} ns and {self.load:g} pF"


@dataclass
class Result:
    generated: str
    direct:    str
    entries:   dict = field(default_factory=dict)    # class and kind -> entries
    extra:     list = field(default_factory=list)    # arcs or pins only the generated library holds
    missing:   list = field(default_factory=list)    # (cell, arc key or None for the cell) only the direct holds
    problems:  list = field(default_factory=list)    # grids that do not line up
    listed:    dict = field(default_factory=dict)    # (cell, arc) of the verdict -> entries
    listed_by_class: dict = field(default_factory=dict)  # class and kind -> entries of listed arcs
    unexplained: list = field(default_factory=list)  # missing arcs that generation gives no reason for

    def worst(self, klass):
        return worst(self.entries.get(klass, []))

    @property
    def misses(self):
        return [e for entries in self.entries.values() for e in entries if e.share > 1]

    @property
    def stale(self):
        """Listed arcs that no longer miss, or that were not generated."""
        return sorted(arc for arc, entries in self.listed.items() if not any(e.share > 1 for e in entries))

    @property
    def passed(self):
        return (not self.misses and not self.extra and not self.problems and not self.stale
                and not self.unexplained and any(self.entries.values()))

    def explain(self, left_out):
        """Every arc the generated library lacks must have a reason in generation's left_out."""
        self.unexplained = [(cell, key) for cell, key in self.missing
                            if cell not in left_out and (key is None or f"{cell} {arc_key(*key[:3])}" not in left_out)]


def worst(entries):
    """The entry of largest error over its bound; a tie goes to the first in cell, arc and point order."""
    found = None
    for entry in entries:
        if found is None or entry.share > found.share or (entry.share == found.share
                                                          and entry.order() < found.order()):
            found = entry
    return found


def arc_class(timing_type, sense):
    try:
        return histogram_class(timing_type, sense)
    except HistogramError as error:
        raise CheckError(str(error))


def senses(library):
    """(cell, related, pin, timing_type, when) -> timing_sense of a library read by read_library."""
    found = {}
    for cell in library.group.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                when = timing.get("when")
                key = (text(cell.args[0]), text(timing.get("related_pin")), text(pin.args[0]),
                       text(timing.get("timing_type") or "combinational"), text(when) if when is not None else "")
                sense = timing.get("timing_sense")
                found[key] = text(sense) if sense is not None else None
    return found


def kind_of(table):
    if table in DELAY:
        return "delay"
    if table in SLEW:
        return "transition"
    raise CheckError(f"no kind for table {table}")


def check(generated_path, direct_path, listed=()):
    """Every entry and pin capacitance of a generated library beside its direct library.

    listed holds (cell, arc key) of the committed verdict, arcs that the
    written library leaves out. Their entries are set apart, and each must
    still miss, or its verdict is stale.
    """
    try:
        generated, direct = read_library(generated_path), read_library(direct_path)
        check_alike([generated, direct])
    except CompareError as error:
        raise CheckError(str(error))
    if generated.name != direct.name:
        raise CheckError(f"{generated.path.name} is {generated.name} and {direct.path.name} is {direct.name}")
    result = Result(generated=str(generated.path), direct=str(direct.path))
    result.listed = {tuple(arc): [] for arc in listed}
    found = senses(generated)
    per_ns = generated.ps_per_unit / 1000.0          # library time unit in ns
    per_pf = generated.ff_per_unit / 1000.0          # library capacitance unit in pF

    for cell, arcs in generated.arcs.items():
        mine = direct.arcs.get(cell)
        if mine is None:
            result.extra.append(f"{cell}: the direct library lacks the cell")
            continue
        for key, tables in arcs.items():
            if key not in mine:
                result.extra.append(f"{cell} {key}: the direct library lacks the arc")
                continue
            klass = arc_class(key[2], found.get((cell, *key)))
            for table, (slews, loads, rows) in tables.items():
                if table not in mine[key]:
                    result.extra.append(f"{cell} {key} {table}: the direct library lacks the table")
                    continue
                other_slews, other_loads, other_rows = mine[key][table]
                if not (same_axis(slews, other_slews) and same_axis(loads, other_loads)):
                    result.problems.append(f"{cell} {key} {table}: the two libraries are on other grids")
                    continue
                verdict = (cell, arc_key(key[0], key[1], key[2]))
                if verdict in result.listed:
                    buckets = [result.listed[verdict],
                               result.listed_by_class.setdefault((klass, kind_of(table)), [])]
                else:
                    buckets = [result.entries.setdefault((klass, kind_of(table)), [])]
                for i, slew in enumerate(slews):
                    for j, load in enumerate(loads):
                        entry = Entry(cell, key, table, slew * per_ns, load * per_pf, rows[i][j] * per_ns,
                                      other_rows[i][j] * per_ns)
                        for bucket in buckets:
                            bucket.append(entry)
        for key in mine:
            if key not in arcs:
                result.missing.append((cell, key))
    for cell in direct.arcs:
        if cell not in generated.arcs:
            result.missing.append((cell, None))

    for cell, pins in generated.capacitance.items():
        for pin, edges in pins.items():
            other = direct.capacitance.get(cell, {}).get(pin)
            if other is None:
                result.extra.append(f"{cell} {pin}: the direct library gives no capacitance")
                continue
            bucket = result.entries.setdefault((CAPACITANCE, "capacitance"), [])
            for edge, value in edges.items():
                bucket.append(Entry(cell, (pin, edge), CAPACITANCE, 0.0, 0.0, value * per_pf, other[edge] * per_pf))
    return result


# ----------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------

def rows(result):
    """One row per class and kind: entries, worst error, its bound share and place."""
    found = []
    for klass in CLASSES + (CAPACITANCE,):
        for kind in (("capacitance",) if klass == CAPACITANCE else ("delay", "transition")):
            entries = result.entries.get((klass, kind), [])
            top = worst(entries)
            listed = worst(result.listed_by_class.get((klass, kind), []))
            found.append({"class": klass, "kind": kind, "entries": len(entries), "worst": figures(top),
                          "misses": sum(1 for e in entries if e.share > 1), "listed": figures(listed)})
    return found


def figures(entry):
    if entry is None:
        return None
    return {"where": entry.where(), "generated": entry.generated, "direct": entry.direct,
            "error_pct": entry.error_pct, "difference_ps": entry.difference_ps, "share": entry.share}


def missing_text(item):
    cell, key = item
    if key is None:
        return f"{cell}, the whole cell"
    related, pin, timing_type, when = key
    return f"{cell} {related} to {pin} {timing_type}" + (f" when {when}" if when else "")


def lines(corner, result):
    text_lines = []
    for row in rows(result):
        aside = "" if row["listed"] is None else f"; listed misses {row['listed']['share']:.2f} of the bound"
        if row["worst"] is None:
            text_lines.append(f"  {row['class']:24s} {row['kind']:11s} no entries{aside}")
            continue
        top = row["worst"]
        pct = "n/a" if top["error_pct"] is None else f"{top['error_pct']:+7.2f} %"
        ps = "" if row["class"] == CAPACITANCE else f" {top['difference_ps']:+8.3f} ps"
        text_lines.append(f"  {row['class']:24s} {row['kind']:11s} {row['entries']:6d} entries, worst {pct}{ps}, "
                          f"{top['share']:.2f} of the bound, {top['where']}{aside}")
    for item in result.extra:
        text_lines.append(f"  FAILED, only in the generated library: {item}")
    for item in result.problems:
        text_lines.append(f"  FAILED: {item}")
    for item in result.missing:
        state = "FAILED, left out with no reason" if item in result.unexplained else "left out"
        text_lines.append(f"  {state}: {missing_text(item)}")
    for (cell, arc), entries in sorted(result.listed.items()):
        top = worst(entries)
        if top is None:
            text_lines.append(f"  FAILED, verdict stale: {cell} {arc} is listed as a miss and was not generated")
        elif top.share <= 1:
            text_lines.append(f"  FAILED, verdict stale: {cell} {arc} is listed as a miss and now passes, worst "
                              f"{top.share:.2f} of the bound")
        else:
            pct = "n/a" if top.error_pct is None else f"{top.error_pct:+.2f} %"
            text_lines.append(f"  listed miss, left out: {cell} {arc}, worst {pct} {top.difference_ps:+.3f} ps, "
                              f"{top.share:.2f} of the bound, {top.where()}")
    misses = result.misses
    if misses:
        top = worst(misses)
        text_lines.append(f"{corner}: generated corner misses the bound at {len(misses)} entries, worst "
                          f"{top.where()}")
    elif not any(result.entries.values()):
        text_lines.append(f"{corner}: FAILED, no entry to check")
    return text_lines
