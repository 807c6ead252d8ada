# ----------------------------------------------------------------------
# conftest.py
# Shared cases, templates, points records and plain decks
# ----------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

from plinth import kit
from plinth.characterise.jobs import state_quantities
from plinth.liberty.lookup import bilinear
from plinth.liberty.model import DELAY_TABLES, CellTemplate, PinTemplate, TableTemplate, TimingTemplate

CASES = Path(__file__).parent / "cases"
SLEWS = (0.05, 0.6)
LOADS = (0.002, 0.01, 0.04)

# unseen-point bound (specification, section 7), the larger of the two
BOUND_PCT = 5.0
BOUND_PS  = 2.0


# ----------------------------------------------------------------------
# Templates built in the test
# ----------------------------------------------------------------------

def timing(related, sense, when=None, slews=SLEWS, loads=LOADS, kind="combinational"):
    tables = {name: TableTemplate(template="delay_case", index_1=slews, index_2=loads) for name in DELAY_TABLES}
    return TimingTemplate(related_pin=related, timing_type=kind, timing_sense=sense,
                          when=when, tables=tables)


def cell(name, inputs, function, timings, three_state=None, output="Y"):
    pins = [PinTemplate(name=pin, direction="input") for pin in inputs]
    pins.append(PinTemplate(name=output, direction="output", function=function,
                            three_state=three_state, timing=list(timings)))
    return CellTemplate(name=name, area=1.0, pins=pins)


# ----------------------------------------------------------------------
# Points records built in the test
# ----------------------------------------------------------------------
# The shape of plinth.characterise.jobs.cell_points, without simulation.

def points(plan, rows_of, leave=(), failed=None):
    """Points of every pin plan except those in leave (related pins or arc keys).

    rows_of(pin plan, state, table) gives rows. A three-state state gives
    the tables of its one output edge, as a measured one does.
    """
    record = {"cell": plan.cell, "pins": [], "failed": dict(failed or {}), "capacitance": {}}
    for pin_plan in plan.pins:
        if pin_plan.related in leave or pin_plan.key() in leave:
            continue
        states = []
        for index, state in enumerate(pin_plan.states):
            names = [name for name, _ in state_quantities(pin_plan.kind, state)]
            tables = {name: rows_of(pin_plan, index, name) for name in names}
            states.append({"side": state.side, "sense": state.sense, "level": state.level,
                           "label": state.label(), "tables": tables})
        record["pins"].append({"output": pin_plan.output, "related": pin_plan.related, "kind": pin_plan.kind,
                               "slews": list(pin_plan.slews), "loads": list(pin_plan.loads),
                               "states": states})
    for number, pin in enumerate(list(plan.inputs) + list(plan.off_states)):
        rise, fall = 0.0021 + 0.0001 * number, 0.0019 + 0.0001 * number
        record["capacitance"][pin] = {"rise": rise, "fall": fall, "cases": [{"label": "-", "rise": rise, "fall": fall}]}
    return record


ORDER = {"cell_rise": 0.0, "cell_fall": 1.0, "rise_transition": 2.0, "fall_transition": 3.0}


def distinct_rows(pin_plan, state, name):
    """Nine significant digits, different in every entry, table and state."""
    return [[0.0123456789 * (1 + i) + 0.00345678912 * j * (1 + ORDER[name]) + 0.00101010101 * state
             for j in range(len(pin_plan.loads))] for i in range(len(pin_plan.slews))]


# ----------------------------------------------------------------------
# Liberty text edited in the test
# ----------------------------------------------------------------------

def without_timing(text, cell, timing_type):
    """Liberty text with the one timing group of that type in the cell removed, as a failed job leaves it."""
    lines = text.splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if line.strip() == f"cell ({cell}) {{")
    found, depth, group = [], 0, None
    for index in range(start, len(lines)):
        if lines[index].strip() == "timing () {":
            group = index
        if group is not None and lines[index].strip() == f"timing_type : {timing_type};":
            found.append(group)
        depth += lines[index].count("{") - lines[index].count("}")
        if depth == 0:
            break
    assert len(found) == 1, f"{cell} has {len(found)} {timing_type} groups"
    depth = 0
    for end in range(found[0], len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            return "".join(lines[:found[0]] + lines[end + 1:])


# ----------------------------------------------------------------------
# Plain second decks of tests/cases
# ----------------------------------------------------------------------

def simulate(folder, name):
    """Log of the plain deck tests/cases/<name>.sp, run beside the kit's .spiceinit."""
    path = folder / f"{name}.sp"
    path.write_text((CASES / f"{name}.sp").read_text())
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def measured(log, name):
    found = re.search(rf"^{name}[ \t]*=[ \t]*(\S+)", log, re.MULTILINE)
    assert found, f"no {name} in the log"
    try:
        value = float(found.group(1))
    except ValueError:
        raise AssertionError(f"{name} is {found.group(1)!r}, not a number")
    assert math.isfinite(value), f"{name} is {value}"
    return value


def looked_up(arcs, cell, key, table, slew, load):
    """Bilinear lookup of one written table on external load, in ns."""
    assert cell in arcs, f"no {cell} in the library"
    assert key in arcs[cell], f"{cell} has no arc {key}"
    assert table in arcs[cell][key], f"{cell} {key} has no {table}"
    index_1, index_2, rows = arcs[cell][key][table]
    return bilinear(index_1, index_2, rows, slew, load).value


def bound(reference):
    return max(BOUND_PCT / 100 * abs(reference), BOUND_PS * 1e-3)


def share(value, reference):
    """Error of a table value as a share of the bound at the reference."""
    return abs(value - reference) / bound(reference)


def figures(value, reference):
    return (f"table {value * 1e3:.2f} ps, transistors {reference * 1e3:.2f} ps, "
            f"{share(value, reference):.2f} of the bound")
