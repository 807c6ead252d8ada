# ----------------------------------------------------------------------
# plan.py
# Arc plan: sensitising states from function and template
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass, field

from ..liberty.function import Expression, ExpressionError, assignments


class PlanError(Exception):
    pass


class NotBuilt(PlanError):
    """A part of a cell that this release does not characterise yet."""


POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


@dataclass
class State:
    output:  str
    related: str
    side:    dict               # side input -> 0 or 1
    sense:   str                # POSITIVE or NEGATIVE in this state

    def label(self):
        if not self.side:
            return "-"
        return "&".join(pin if value else "!" + pin for pin, value in self.side.items())


@dataclass
class Group:
    """One timing group of the template and the states its tables take."""
    timing: object              # TimingTemplate
    states: list                # indices into PinPlan.states


@dataclass
class PinPlan:
    """All arcs of one related pin to one output: one job."""
    output:  str
    related: str
    slews:   tuple
    loads:   tuple              # external loads (pF)
    states:  list = field(default_factory=list)
    groups:  list = field(default_factory=list)

    def key(self):
        return f"{self.related}-{self.output}"


@dataclass
class CellPlan:
    cell:    str
    inputs:  list
    outputs: list
    pins:    list = field(default_factory=list)      # PinPlan per related pin and output
    capacitance: dict = field(default_factory=dict)  # input -> list of sensitising State

    def as_dict(self):
        return {
            "cell": self.cell,
            "pins": [{
                "output": p.output, "related": p.related,
                "slews": list(p.slews), "loads": list(p.loads),
                "states": [asdict(s) for s in p.states],
                "groups": [{"timing_type": g.timing.timing_type, "timing_sense": g.timing.timing_sense,
                            "when": g.timing.when, "states": g.states} for g in p.groups],
            } for p in self.pins],
        }


# ----------------------------------------------------------------------
# Sensitisation
# ----------------------------------------------------------------------

def sensitising_states(function, inputs, related, output):
    """Side states where the Boolean difference of the function by related is one."""
    side_pins = [pin for pin in inputs if pin != related]
    states = []
    for side in assignments(side_pins):
        low  = function({**side, related: 0})
        high = function({**side, related: 1})
        if low != high:
            states.append(State(output=output, related=related, side=side,
                                sense=POSITIVE if high else NEGATIVE))
    return states


def combined_sense(states):
    senses = {state.sense for state in states}
    if senses == {POSITIVE}:
        return POSITIVE
    if senses == {NEGATIVE}:
        return NEGATIVE
    return NON_UNATE


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

def _grid(cell, timing):
    rise = timing.tables.get("cell_rise")
    fall = timing.tables.get("cell_fall")
    if rise is None or fall is None:
        raise PlanError(f"{cell}: arc {timing.related_pin} has no cell_rise or cell_fall table")
    for name, table in timing.tables.items():
        if (table.index_1, table.index_2) != (rise.index_1, rise.index_2):
            raise NotBuilt(f"{cell}: arc {timing.related_pin} {name} has its own index vectors")
    return rise.index_1, rise.index_2


def _refined(cell, output, shipped, grids):
    """The committed grid of an output where there is one; it keeps every shipped point."""
    grid = (grids or {}).get((cell, output))
    if grid is None:
        return shipped
    for name, mine, theirs in (("slews", grid[0], shipped[0]), ("loads", grid[1], shipped[1])):
        missing = [x for x in theirs if not any(abs(x - y) <= 1e-9 * max(1.0, abs(x)) for y in mine)]
        if missing:
            raise PlanError(f"{cell}/{output}: committed {name} lack shipped points {missing}")
    return grid


def plan_cell(template, grids=None):
    """Arc plan of one cell from its template (function and timing groups)."""
    cell = template.name
    inputs = template.inputs()
    plan = CellPlan(cell=cell, inputs=inputs, outputs=[p.name for p in template.outputs()])

    for output in template.outputs():
        if output.three_state:
            raise NotBuilt(f"{cell}: three-state output {output.name} (three_state {output.three_state})")
        if not output.function:
            raise PlanError(f"{cell}: output {output.name} has no function")
        try:
            function = Expression(output.function)
        except ExpressionError as error:
            raise PlanError(f"{cell}: function of {output.name}: {error}")
        unknown = [pin for pin in function.pins() if pin not in inputs]
        if unknown:
            raise PlanError(f"{cell}: function of {output.name} names {', '.join(unknown)}, not inputs")

        by_related = {}
        for timing in output.timing:
            if timing.timing_type != "combinational":
                raise NotBuilt(f"{cell}: {timing.timing_type} arc from {timing.related_pin}")
            by_related.setdefault(timing.related_pin, []).append(timing)

        for related, timings in by_related.items():
            if related not in inputs:
                raise PlanError(f"{cell}: arc from {related}, which is not an input")
            states = sensitising_states(function, inputs, related, output.name)
            if not states:
                raise PlanError(f"{cell}: {output.name} does not depend on {related}")
            grids_of_pin = {_grid(cell, t) for t in timings}
            if len(grids_of_pin) != 1:
                raise NotBuilt(f"{cell}: arcs from {related} use more than one grid")
            slews, loads = _refined(cell, output.name, grids_of_pin.pop(), grids)
            pin_plan = PinPlan(output=output.name, related=related, slews=slews, loads=loads, states=states)

            defaults = [t for t in timings if not t.when]
            if len(defaults) != 1:
                raise PlanError(f"{cell}: {len(defaults)} default arcs from {related} to {output.name}")
            for timing in timings:
                chosen = _states_of(cell, timing, states)
                sense = combined_sense([states[i] for i in chosen])
                if sense != timing.timing_sense:
                    raise PlanError(f"{cell}: arc {related} to {output.name} when {timing.when or 'default'} "
                                    f"is {timing.timing_sense} in the template but {sense} by its function")
                pin_plan.groups.append(Group(timing=timing, states=chosen))
            plan.pins.append(pin_plan)

        for pin in inputs:
            plan.capacitance.setdefault(pin, []).extend(
                sensitising_states(function, inputs, pin, output.name))

    for pin in inputs:
        if not plan.capacitance.get(pin):
            raise PlanError(f"{cell}: input {pin} sensitises no output")
    return plan


def _states_of(cell, timing, states):
    if not timing.when:
        return list(range(len(states)))
    try:
        when = Expression(timing.when)
    except ExpressionError as error:
        raise PlanError(f"{cell}: when of arc {timing.related_pin}: {error}")
    if timing.related_pin in when.pins():
        raise PlanError(f"{cell}: when {timing.when!r} names its own related pin")
    chosen = []
    for index, state in enumerate(states):
        try:
            if when(state.side):
                chosen.append(index)
        except ExpressionError as error:
            raise PlanError(f"{cell}: when {timing.when!r}: {error}")
    if not chosen:
        raise PlanError(f"{cell}: when {timing.when!r} of arc {timing.related_pin} sensitises nothing")
    return chosen
