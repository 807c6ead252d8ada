# ----------------------------------------------------------------------
# conftest.py
# Shared case paths, cell templates and points records
# ----------------------------------------------------------------------

from pathlib import Path

from plinth.liberty.model import DELAY_TABLES, CellTemplate, PinTemplate, TableTemplate, TimingTemplate

CASES = Path(__file__).parent / "cases"
SLEWS = (0.05, 0.6)
LOADS = (0.002, 0.01, 0.04)


# ----------------------------------------------------------------------
# Templates built in the test
# ----------------------------------------------------------------------

def timing(related, sense, when=None, slews=SLEWS, loads=LOADS):
    tables = {name: TableTemplate(template="delay_case", index_1=slews, index_2=loads) for name in DELAY_TABLES}
    return TimingTemplate(related_pin=related, timing_type="combinational", timing_sense=sense,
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
    """Points of every pin plan except those in leave; rows_of(pin plan, state, table) gives rows."""
    record = {"cell": plan.cell, "pins": [], "failed": dict(failed or {}), "capacitance": {}}
    for pin_plan in plan.pins:
        if pin_plan.related in leave:
            continue
        states = []
        for index, state in enumerate(pin_plan.states):
            tables = {name: rows_of(pin_plan, index, name) for name in DELAY_TABLES}
            states.append({"side": state.side, "sense": state.sense, "label": state.label(), "tables": tables})
        record["pins"].append({"output": pin_plan.output, "related": pin_plan.related,
                               "slews": list(pin_plan.slews), "loads": list(pin_plan.loads),
                               "states": states})
    for number, pin in enumerate(plan.inputs):
        record["capacitance"][pin] = {"rise": 0.0021 + 0.0001 * number, "fall": 0.0019 + 0.0001 * number}
    return record
