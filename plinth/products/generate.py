# ----------------------------------------------------------------------
# generate.py
# Corners generated from characterised neighbours
# ----------------------------------------------------------------------

import json
import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..characterise.plan import NotBuilt, PlanError, plan_cell
from ..characterise.tables import AssemblyError, assemble, screen
from ..folders import liberty_path
from ..liberty.model import arc_key

MODEL_LOW  = -40.0         # C, the kit's device models are qualified from here
MODEL_HIGH = 125.0         # C, to here
SAME       = 1e-9          # V or C, one condition

LINEAR    = "linear in temperature"
QUADRATIC = "quadratic in temperature"
INVERSE   = "a polynomial in 1/V"


class GenerateError(Exception):
    pass


# ----------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------
# Every method is linear in the neighbours' values, so a generated entry
# is the sum of weight times value over the neighbours, and one set of
# weights serves every table entry and capacitance of a corner.

def temperature_weights(temperature, neighbours):
    """Weights of two neighbours (T1, T2): w = (T2 - T) / (T2 - T1) on T1 and 1 - w on T2."""
    first, second = neighbours
    if abs(second - first) < SAME:
        raise GenerateError(f"neighbours at {first:g} and {second:g} C are one temperature")
    w = (second - temperature) / (second - first)
    return [w, 1 - w]


def lagrange_weights(at, nodes, unit):
    """Weights of the polynomial through every node, evaluated at at."""
    weights = []
    for i, own in enumerate(nodes):
        weight = 1.0
        for j, other in enumerate(nodes):
            if j == i:
                continue
            if abs(own - other) < SAME:
                raise GenerateError(f"two neighbours at {own:g} {unit}")
            weight *= (at - other) / (own - other)
        weights.append(weight)
    return weights


def quadratic_weights(temperature, neighbours):
    """Weights of the parabola through three temperatures."""
    if len(neighbours) != 3:
        raise GenerateError(f"a quadratic takes three temperatures, not {len(neighbours)}")
    return lagrange_weights(temperature, neighbours, "C")


def inverse_voltage_weights(voltage, neighbours):
    """Weights of the polynomial in 1/V through every neighbour voltage, evaluated at voltage.

    Through three voltages it is a parabola in 1/V. A least-squares line in
    1/V through the same three missed the bound at fast_1p65V_m40C, because
    delay bends against 1/V.
    """
    if not 2 <= len(neighbours) <= 3:
        raise GenerateError(f"a fit against 1/V takes two or three voltages, not {len(neighbours)}")
    if any(v <= 0 for v in list(neighbours) + [voltage]):
        raise GenerateError("a fit against 1/V needs positive voltages")
    return lagrange_weights(1 / voltage, [1 / v for v in neighbours], "1/V")


# ----------------------------------------------------------------------
# Recipe
# ----------------------------------------------------------------------

@dataclass
class Recipe:
    corner:       object                   # config.Corner
    method:       str
    neighbours:   list                     # config.Corner, in the weights' order
    weights:      list
    extrapolated: bool = False             # outside the neighbours' span
    flags:        list = field(default_factory=list)

    def describe(self):
        terms = " + ".join(f"{weight:.6g} x {corner.name}" for weight, corner in zip(self.weights, self.neighbours))
        return f"{self.method}: {terms}"


def model_flags(corner):
    if MODEL_LOW - SAME <= corner.temp <= MODEL_HIGH + SAME:
        return []
    return [f"{corner.temp:g} C lies outside {MODEL_LOW:g} to {MODEL_HIGH:g} C, so this corner is a model "
            "extrapolation"]


def recipe(corner, available):
    """How a corner is generated from the available characterised corners.

    Temperature first: two or more corners of the corner's process and
    voltage. Otherwise voltage: two or more of its process and temperature.
    A corner flagged generated never serves as a neighbour.
    """
    peers = [c for c in available if c.models == corner.models and c.name != corner.name and not c.generated]
    by_temperature = sorted((c for c in peers if abs(c.vdd - corner.vdd) < SAME), key=lambda c: c.temp)
    by_voltage = sorted((c for c in peers if abs(c.temp - corner.temp) < SAME), key=lambda c: c.vdd)
    flags = model_flags(corner)

    if len(by_temperature) >= 2:
        temperatures = [c.temp for c in by_temperature]
        inside = temperatures[0] <= corner.temp <= temperatures[-1]
        if inside and len(by_temperature) >= 3:
            three = sorted(sorted(by_temperature, key=lambda c: (abs(c.temp - corner.temp), c.temp))[:3],
                           key=lambda c: c.temp)
            return Recipe(corner, QUADRATIC, three, quadratic_weights(corner.temp, [c.temp for c in three]),
                          flags=flags)
        if inside:
            above = next((i for i, t in enumerate(temperatures) if t > corner.temp), len(temperatures) - 1)
            pair = by_temperature[above - 1:above + 1]
        else:
            pair = sorted(by_temperature, key=lambda c: (abs(c.temp - corner.temp), c.temp))[:2]
            pair.sort(key=lambda c: c.temp)
        weights = temperature_weights(corner.temp, [c.temp for c in pair])
        recipe_flags = list(flags)
        if not inside:
            recipe_flags.insert(0, f"{corner.temp:g} C lies outside the characterised {temperatures[0]:g} to "
                                   f"{temperatures[-1]:g} C, so it is extrapolated from {pair[0].name} and "
                                   f"{pair[1].name}")
        return Recipe(corner, LINEAR, pair, weights, extrapolated=not inside, flags=recipe_flags)

    if len(by_voltage) >= 2:
        by_voltage = sorted(sorted(by_voltage, key=lambda c: (abs(c.vdd - corner.vdd), c.vdd))[:3],
                            key=lambda c: c.vdd)
        voltages = [c.vdd for c in by_voltage]
        inside = voltages[0] <= corner.vdd <= voltages[-1]
        recipe_flags = list(flags)
        if not inside:
            recipe_flags.insert(0, f"{corner.vdd:g} V lies outside the characterised {voltages[0]:g} to "
                                   f"{voltages[-1]:g} V, so it is extrapolated by the fit")
        return Recipe(corner, INVERSE, by_voltage, inverse_voltage_weights(corner.vdd, voltages),
                      extrapolated=not inside, flags=recipe_flags)

    names = ", ".join(c.name for c in peers) or "none"
    raise GenerateError(f"{corner.name}: no two characterised corners of its process at its voltage or its "
                        f"temperature (characterised of {corner.models}: {names})")


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def weighted(weights, values):
    return math.fsum(w * v for w, v in zip(weights, values))


def weighted_rows(weights, tables):
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables):
        raise GenerateError("neighbour tables differ in shape")
    return [[weighted(weights, [table[i][j] for table in tables]) for j in range(width)]
            for i, width in enumerate(shape)]


def pin_name(pin):
    return arc_key(pin["related"], pin["output"], pin.get("kind", "combinational"))


def combine_records(weights, records, corner, run):
    """A cell's measured points at the generated corner, from its points at each neighbour.

    Every state's table entries and every capacitance take the weights, so
    that the default arcs take their slowest state at the generated corner
    itself, as a direct run does. A pin measured at only some neighbours
    is left out with its reason.
    """
    first = records[0]
    made = {"cell": first["cell"], "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "run": run,
            "pins": [], "capacitance": {}, "failed": {}, "reruns": {}}
    for record in records:
        for key, reasons in record.get("failed", {}).items():
            made["failed"].setdefault(key, []).append(f"failed at neighbour {record['corner']}: {reasons[0]}")

    pins = [{pin_name(pin): pin for pin in record["pins"]} for record in records]
    for name, pin in pins[0].items():
        if any(name not in found for found in pins[1:]):
            continue
        each = [found[name] for found in pins]
        for other in each[1:]:
            if (other["slews"], other["loads"]) != (pin["slews"], pin["loads"]):
                raise GenerateError(f"{first['cell']} {name}: neighbours are on other grids")
            if [s["label"] for s in other["states"]] != [s["label"] for s in pin["states"]]:
                raise GenerateError(f"{first['cell']} {name}: neighbours hold other states")
        states = []
        for index, state in enumerate(pin["states"]):
            tables = {table: weighted_rows(weights, [other["states"][index]["tables"][table] for other in each])
                      for table in state["tables"]}
            states.append(dict(state, tables=tables))
        made["pins"].append(dict(pin, states=states))
    for found in pins:
        for name in found:
            if any(name not in other for other in pins) and name not in made["failed"]:
                made["failed"][name] = ["not measured at every neighbour"]

    capacitances = [record.get("capacitance", {}) for record in records]
    for pin, entry in capacitances[0].items():
        if any(pin not in other for other in capacitances[1:]):
            continue
        each = [other[pin] for other in capacitances]
        labels = [case["label"] for case in entry["cases"]]
        if any([case["label"] for case in other["cases"]] != labels for other in each[1:]):
            raise GenerateError(f"{first['cell']} {pin}: neighbours measured its capacitance in other states")
        cases = [{"label": label, **{edge: weighted(weights, [other["cases"][k][edge] for other in each])
                                     for edge in ("rise", "fall")}}
                 for k, label in enumerate(labels)]
        made["capacitance"][pin] = {
            "rise": weighted(weights, [other["rise"] for other in each]),
            "fall": weighted(weights, [other["fall"] for other in each]),
            "cases": cases,
            "rise_range": [min(c["rise"] for c in cases), max(c["rise"] for c in cases)],
            "fall_range": [min(c["fall"] for c in cases), max(c["fall"] for c in cases)]}
    return made


def neighbour_record(cell, corner, sheets):
    """A cell's measured points at a characterised corner."""
    path = Path(sheets) / corner.name / "points" / f"{cell}.json"
    if not path.is_file():
        raise GenerateError(f"{path}: no measured points of {cell} at {corner.name}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GenerateError(f"{path}: garbled ({error})")
    if not isinstance(record, dict) or record.get("corner") != corner.name or record.get("cell") != cell:
        found = record if isinstance(record, dict) else {}
        raise GenerateError(f"{path}: holds {found.get('cell')} at {found.get('corner')}")
    if not isinstance(record.get("pins"), list):
        raise GenerateError(f"{path}: no pins")
    return record


def left_out_at(library, summary, cell, corner):
    """Arcs that the direct library or the committed refine verdict leaves out at a corner."""
    found = {arc: reason for arc, reason in library.left_out.get((cell, corner.name), {}).items()}
    direct = (summary or {}).get("corners", {}).get(corner.name)
    if direct:
        for item, reason in direct.get("left_out", {}).items():
            if item == cell:
                found["cell"] = f"the direct library leaves the cell out ({reason})"
            elif item.startswith(cell + " "):
                found[item[len(cell) + 1:]] = f"the direct library leaves it out ({reason})"
    return found


def generate_cell(plan, recipe_of, sheets, library, summary, run, misses=None):
    """One cell at the generated corner, with what is left out and why.

    misses holds the arcs of the cell that the committed verdict of
    generation leaves out at this corner, arc key -> reason.
    """
    records = [neighbour_record(plan.cell, corner, sheets) for corner in recipe_of.neighbours]
    try:
        record = combine_records(recipe_of.weights, records, recipe_of.corner, run)
        generated = assemble(plan, record)
    except (KeyError, TypeError, IndexError) as error:
        raise GenerateError(f"{plan.cell}: garbled neighbour points ({error!r})")
    except AssemblyError as error:
        raise GenerateError(str(error))

    for corner in recipe_of.neighbours:
        for arc, reason in left_out_at(library, summary, plan.cell, corner).items():
            generated.left_out.setdefault(arc, []).append(f"left out at neighbour {corner.name}: {reason}")
    for arc, reason in left_out_at(library, summary, plan.cell, recipe_of.corner).items():
        generated.left_out.setdefault(arc, []).append(reason)
    for arc, reason in (misses or {}).items():
        generated.left_out.setdefault(arc, []).append(reason)
    generated.groups = [g for g in generated.groups if arc_key(g.timing.related_pin, g.output, g.timing.timing_type)
                        not in generated.left_out]
    return generated, record


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------

def available_corners(library, sheets):
    """Corners of the library whose points the sheet run left in sheets."""
    found = []
    for corner in library.corners.values():
        if (Path(sheets) / corner.name / "points").is_dir():
            found.append(corner)
    return found


def run_summary(sheets):
    path = Path(sheets) / "run.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GenerateError(f"{path}: garbled ({error})")


@dataclass
class Generated:
    corner:   object
    recipe:   Recipe
    cells:    list             # CellTables written
    left_out: dict             # item -> reason
    liberty:  Path | None
    cpu_s:    float


def generate_corner(library, corner, cells, template, base, sheets, out, run, misses=None, screened=True,
                    made=None):
    """A corner's Liberty file generated from the neighbours characterised in sheets.

    misses holds cell -> {arc key: reason} of the committed verdict, which
    a screened library leaves out. Unscreened, it keeps them, so that the
    check measures them again. made is a recipe of a study's own.
    """
    from ..liberty.writer import write

    started = time.process_time()
    summary = run_summary(sheets)
    made = made or recipe(corner, available_corners(library, sheets))
    written, left_out = [], {}
    for name in cells:
        try:
            plan = plan_cell(base.cell(name), library.grids)
        except NotBuilt as reason:
            left_out[name] = f"not built: {reason}"
            continue
        except PlanError as reason:
            raise GenerateError(f"plan: {reason}")
        tables, record = generate_cell(plan, made, sheets, library, summary, run,
                                       (misses or {}).get(name) if screened else None)
        if screened:
            points = Path(out) / corner.name / "points" / f"{name}.json"
            points.parent.mkdir(parents=True, exist_ok=True)
            points.write_text(json.dumps(record) + "\n")
        if screen(tables, left_out):
            written.append(tables)

    path = liberty_path(corner, out) if screened else \
        Path(out) / corner.name / "unscreened" / liberty_path(corner, out).name
    if written:
        origin = (f"Generated by plinth-sheets (plinth generate), run {run}, from its own ngspice runs at "
                  f"{', '.join(c.name for c in made.neighbours)}, {made.method}.")
        write(path, template, replace(corner), written, run, origin=origin)
    return Generated(corner=corner, recipe=made, cells=written, left_out=left_out,
                     liberty=path if written else None, cpu_s=time.process_time() - started)
