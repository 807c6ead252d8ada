# ----------------------------------------------------------------------
# plan.py
# Arc plan: sensitising states from function and template
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass, field

from ..liberty.function import Expression, ExpressionError, assignments
from ..liberty.model import arc_key


class PlanError(Exception):
    pass


class NotBuilt(PlanError):
    """A part of a cell that this release does not characterise yet."""


POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"

COMBINATIONAL = "combinational"
ENABLE        = "three_state_enable"
DISABLE       = "three_state_disable"
KINDS         = (COMBINATIONAL, ENABLE, DISABLE)


@dataclass
class State:
    output:  str
    related: str
    side:    dict               # side input -> 0 or 1
    sense:   str                # POSITIVE or NEGATIVE in this state
    level:   int | None = None  # three-state arcs: the output's level while driven

    def label(self):
        if not self.side:
            return "-"
        return "&".join(pin if value else "!" + pin for pin, value in self.side.items())

    def levels(self):
        """Output level after the related pin rises, and after it falls again."""
        if self.level is not None:
            # driven or floating, a three-state output keeps its level
            return self.level, self.level
        return (1, 0) if self.sense == POSITIVE else (0, 1)

    def held_levels(self):
        """Levels as levels() gives them, None where the edge leaves a three-state output floating."""
        first, last = self.levels()
        if self.level is None:
            return first, last
        return (None, last) if self.sense == POSITIVE else (first, None)

    def edge(self, kind):
        """Output edge of a three-state state's tables: rise or fall."""
        if kind == ENABLE:
            return "rise" if self.level else "fall"
        if kind == DISABLE:
            # 0 to Z is cell_rise and 1 to Z is cell_fall, as in the kit's files
            return "fall" if self.level else "rise"
        raise PlanError(f"a {kind} state has no single output edge")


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
    kind:    str = COMBINATIONAL

    def key(self):
        return arc_key(self.related, self.output, self.kind)


@dataclass
class CellPlan:
    cell:    str
    inputs:  list
    outputs: list
    pins:    list = field(default_factory=list)      # PinPlan per related pin, output and kind
    capacitance: dict = field(default_factory=dict)  # input -> list of sensitising State
    off_states:  dict = field(default_factory=dict)  # three-state output -> input levels with it off

    def as_dict(self):
        return {
            "cell": self.cell,
            "pins": [{
                "output": p.output, "related": p.related, "kind": p.kind,
                "slews": list(p.slews), "loads": list(p.loads),
                "states": [asdict(s) for s in p.states],
                "groups": [{"timing_type": g.timing.timing_type, "timing_sense": g.timing.timing_sense,
                            "when": g.timing.when, "states": g.states} for g in p.groups],
            } for p in self.pins],
            "off_states": self.off_states,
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


def three_state_states(function, off, inputs, related, output):
    """Side states where related turns a three-state output on or off.

    Each state's sense is that of the edge of related that turns the output
    off, and its level is the output's value while driven.
    """
    side_pins = [pin for pin in inputs if pin != related]
    states = []
    for side in assignments(side_pins):
        low, high = off({**side, related: 0}), off({**side, related: 1})
        if low == high:
            continue
        driven = {**side, related: 0 if high else 1}
        states.append(State(output=output, related=related, side=side,
                            sense=POSITIVE if high else NEGATIVE, level=int(bool(function(driven)))))
    return states


def driven_only(states, off):
    """States in which the output is driven at both levels of the related pin."""
    return [s for s in states if not off({**s.side, s.related: 0}) and not off({**s.side, s.related: 1})]


def flip(sense):
    return {POSITIVE: NEGATIVE, NEGATIVE: POSITIVE}[sense]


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
    """Slews and external loads of an arc.

    The reader has already taken a three-state output's own capacitance
    off its index_2, so its loads are external too.
    """
    rise = timing.tables.get("cell_rise")
    fall = timing.tables.get("cell_fall")
    if rise is None or fall is None:
        raise PlanError(f"{cell}: arc {timing.related_pin} has no cell_rise or cell_fall table")
    for name, table in timing.tables.items():
        if (table.index_1, table.index_2) != (rise.index_1, rise.index_2):
            raise NotBuilt(f"{cell}: arc {timing.related_pin} {name} has its own index vectors")
    return rise.index_1, rise.index_2


def _refined(cell, arc, shipped, grids):
    """The committed grid of an arc where there is one; it keeps every shipped point."""
    grid = (grids or {}).get((cell, arc))
    if grid is None:
        return shipped
    for name, mine, theirs in (("slews", grid[0], shipped[0]), ("loads", grid[1], shipped[1])):
        missing = [x for x in theirs if not any(abs(x - y) <= 1e-9 * max(1.0, abs(x)) for y in mine)]
        if missing:
            raise PlanError(f"{cell}/{arc}: committed {name} lack shipped points {missing}")
    return grid


def _expression(cell, text, what, inputs):
    try:
        expression = Expression(text)
    except ExpressionError as error:
        raise PlanError(f"{cell}: {what}: {error}")
    unknown = [pin for pin in expression.pins() if pin not in inputs]
    if unknown:
        raise PlanError(f"{cell}: {what} names {', '.join(unknown)}, not inputs")
    return expression


def _arc_states(cell, kind, function, off, inputs, related, output):
    if kind == COMBINATIONAL:
        states = sensitising_states(function, inputs, related, output)
        return driven_only(states, off) if off else states
    if not off:
        raise PlanError(f"{cell}: {kind} arc from {related} to {output}, which is not a three-state output")
    states = three_state_states(function, off, inputs, related, output)
    if kind == ENABLE:
        for state in states:
            state.sense = flip(state.sense)
    return states


def plan_cell(template, grids=None):
    """Arc plan of one cell from its template (function and timing groups)."""
    cell = template.name
    inputs = template.inputs()
    plan = CellPlan(cell=cell, inputs=inputs, outputs=[p.name for p in template.outputs()])

    for output in template.outputs():
        if not output.function:
            raise PlanError(f"{cell}: output {output.name} has no function")
        function = _expression(cell, output.function, f"function of {output.name}", inputs)
        off = None
        if output.three_state:
            off = _expression(cell, output.three_state, f"three_state of {output.name}", inputs)
            plan.off_states[output.name] = [levels for levels in assignments(inputs) if off(levels)]
            if not plan.off_states[output.name]:
                raise PlanError(f"{cell}: three_state {output.three_state!r} of {output.name} is never true")

        by_arc = {}
        for timing in output.timing:
            if timing.timing_type not in KINDS:
                raise NotBuilt(f"{cell}: {timing.timing_type} arc from {timing.related_pin}")
            by_arc.setdefault((timing.related_pin, timing.timing_type), []).append(timing)

        for (related, kind), timings in by_arc.items():
            if related not in inputs:
                raise PlanError(f"{cell}: arc from {related}, which is not an input")
            states = _arc_states(cell, kind, function, off, inputs, related, output.name)
            if not states:
                raise PlanError(f"{cell}: no {kind} arc from {related} to {output.name} by the function")
            grids_of_pin = {_grid(cell, t) for t in timings}
            if len(grids_of_pin) != 1:
                raise NotBuilt(f"{cell}: arcs from {related} use more than one grid")
            slews, loads = _refined(cell, arc_key(related, output.name, kind), grids_of_pin.pop(), grids)
            pin_plan = PinPlan(output=output.name, related=related, slews=slews, loads=loads, states=states,
                               kind=kind)

            arc = "arc" if kind == COMBINATIONAL else f"{kind} arc"
            defaults = [t for t in timings if not t.when]
            if len(defaults) != 1:
                raise PlanError(f"{cell}: {len(defaults)} default {arc}s from {related} to {output.name}")
            for timing in timings:
                chosen = _states_of(cell, timing, states)
                sense = combined_sense([states[i] for i in chosen])
                if sense != timing.timing_sense:
                    raise PlanError(f"{cell}: {arc} {related} to {output.name} when {timing.when or 'default'} "
                                    f"is {timing.timing_sense} in the template but {sense} by its function")
                pin_plan.groups.append(Group(timing=timing, states=chosen))
            plan.pins.append(pin_plan)

        for pin in inputs:
            found = _arc_states(cell, COMBINATIONAL, function, off, inputs, pin, output.name)
            if off and pin in off.pins():
                found += three_state_states(function, off, inputs, pin, output.name)
            plan.capacitance.setdefault(pin, []).extend(found)

    for pin in inputs:
        if not plan.capacitance.get(pin):
            raise PlanError(f"{cell}: input {pin} sensitises no output")

    # a committed grid that names no arc of the cell would be ignored unseen
    arcs = {p.key() for p in plan.pins}
    stray = sorted(arc for (name, arc) in (grids or {}) if name == cell and arc not in arcs)
    if stray:
        raise PlanError(f"{cell}: committed grids name no arc of the cell: {', '.join(stray)}")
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
