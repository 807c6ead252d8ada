# ----------------------------------------------------------------------
# tables.py
# Table assembly: states to timing groups, capacitances
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from ..liberty.model import DELAY_TABLES, arc_key
from .plan import COMBINATIONAL, POSITIVE

# measure name of each table, by output edge
QUANTITY = {"cell_rise": "cr", "cell_fall": "cf", "rise_transition": "tr", "fall_transition": "tf"}


class AssemblyError(Exception):
    pass


@dataclass
class GroupTables:
    output:  str
    timing:  object                  # TimingTemplate
    slews:   tuple
    loads:   tuple
    tables:  dict                    # name -> rows of values (ns)
    winners: dict                    # name -> rows of "state, input edge"


@dataclass
class CellTables:
    cell:        str
    groups:      list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)  # pin -> capacitances and ranges
    left_out:    dict = field(default_factory=dict)  # arc key or "capacitance" -> reasons


def input_edge(table, sense):
    """Input edge that drives this table's output edge in a state of this sense."""
    rising_output = table in ("cell_rise", "rise_transition")
    return "rise" if rising_output == (sense == POSITIVE) else "fall"


def pointwise_maximum(candidates):
    """Entry by entry maximum of equal-shaped tables, with the index of the winner.

    candidates is a list of (label, rows). Ties go to the first candidate.
    """
    if not candidates:
        raise AssemblyError("no tables to take the maximum of")
    shape = [len(row) for row in candidates[0][1]]
    for label, rows in candidates:
        if [len(row) for row in rows] != shape:
            raise AssemblyError(f"table of {label} has another shape")
    values, winners = [], []
    for i, width in enumerate(shape):
        value_row, winner_row = [], []
        for j in range(width):
            best = max(range(len(candidates)), key=lambda k: (candidates[k][1][i][j], -k))
            value_row.append(candidates[best][1][i][j])
            winner_row.append(candidates[best][0])
        values.append(value_row)
        winners.append(winner_row)
    return values, winners


def value_range(values):
    values = list(values)
    return min(values), max(values)


def state_label(pin_plan, state, table):
    """A table entry's state and the edge of the related pin behind it."""
    if pin_plan.kind == COMBINATIONAL:
        edge = input_edge(table, state.sense)
    else:
        edge = "rise" if state.sense == POSITIVE else "fall"
    return f"{state.label()}, {pin_plan.related} {edge}"


def assemble(plan, points):
    """Timing groups of a cell from its plan and measured points."""
    cell = CellTables(cell=plan.cell)
    measured = {arc_key(p["related"], p["output"], p.get("kind", COMBINATIONAL)): p for p in points["pins"]}

    for pin_plan in plan.pins:
        key = pin_plan.key()
        if key not in measured:
            cell.left_out[key] = points.get("failed", {}).get(key, ["not characterised"])
            continue
        measured_pin = measured[key]
        if (tuple(measured_pin["slews"]), tuple(measured_pin["loads"])) != (pin_plan.slews, pin_plan.loads):
            raise AssemblyError(f"{plan.cell}: points of {key} are on another grid")
        per_state = [state["tables"] for state in measured_pin["states"]]
        for group in pin_plan.groups:
            tables, winners = {}, {}
            for name in DELAY_TABLES:
                # a three-state state gives the tables of one output edge only
                candidates = [(state_label(pin_plan, pin_plan.states[index], name), per_state[index][name])
                              for index in group.states if name in per_state[index]]
                if not candidates:
                    raise AssemblyError(f"{plan.cell}: no state of {key} gives {name}")
                tables[name], winners[name] = pointwise_maximum(candidates)
            cell.groups.append(GroupTables(output=pin_plan.output, timing=group.timing, slews=pin_plan.slews,
                                           loads=pin_plan.loads, tables=tables, winners=winners))

    for pin in list(plan.inputs) + list(plan.off_states):
        entry = points.get("capacitance", {}).get(pin)
        if entry is None:
            cell.left_out.setdefault("capacitance", []).append(f"{pin}: not measured")
            continue
        cases = entry.get("cases")
        if not cases:
            cell.left_out.setdefault("capacitance", []).append(f"{pin}: no measured state")
            continue
        rise, fall = entry["rise"], entry["fall"]
        cell.capacitance[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                                 "capacitance": 0.5 * (rise + fall),
                                 "rise_capacitance_range": value_range(c["rise"] for c in cases),
                                 "fall_capacitance_range": value_range(c["fall"] for c in cases)}
        if pin in plan.off_states:
            # OpenSTA loads a net with a range's ends in min and max analysis, and
            # a three-state output's index_2 holds one value of its own, so its
            # range is that value at both ends, as in the kit's files
            cell.capacitance[pin]["rise_capacitance_range"] = (rise, rise)
            cell.capacitance[pin]["fall_capacitance_range"] = (fall, fall)
    return cell


def screen(cell_tables, left_out):
    """Whether a cell is written, with what it leaves out entered in left_out.

    A cell with an untimed input would let STA drop its paths, so it goes
    whole. Disable arcs time no path, so only they go where only they failed.
    """
    name = cell_tables.cell
    if any(not part.endswith("-disable") for part in cell_tables.left_out):
        left_out[name] = "; ".join(f"{part}: {reasons[0]}" for part, reasons in cell_tables.left_out.items())
        return False
    for part, reasons in cell_tables.left_out.items():
        left_out[f"{name} {part}"] = reasons[0]
    return True
