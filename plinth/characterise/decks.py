# ----------------------------------------------------------------------
# decks.py
# Render ngspice decks from the templates in decks/
# ----------------------------------------------------------------------

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from ..config import ROOT
from .edge import Edge
from .plan import ENABLE, POSITIVE

DECKS = ROOT / "decks"

# ----------------------------------------------------------------------
# Transient settings
# ----------------------------------------------------------------------
# A point's window comes from a coarse scout, the same load one row up, or
# the previous loads of its row extrapolated and widened by MARGIN. The
# estimate sets the stop time and largest step only. A window that was too
# short fails the settle check.

START   = 20e-12       # first input edge (s)
MARGIN  = 1.5          # on the extrapolated settle time
FLOOR   = 30e-12       # added to every window (s)
STEPS   = 200          # largest step is window plus edge over this
RESOLVE = 10           # and at most the expected output slew over this
SETTLED = 0.02         # share of vdd the output must be within at each edge's end

# Linear interpolation of a crossing may err by this share of the delay,
# or by the floor where that is larger: a fifth of refinement's quarter
# bound (1.25 % or 0.5 ps).
CROSSING_SHARE = 0.0025
CROSSING_FLOOR = 0.1e-12   # s


def number(value):
    return f"{value:.6g}"


def environment():
    env = Environment(loader=FileSystemLoader(str(DECKS)), undefined=StrictUndefined,
                      trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["number"] = number
    env.globals.update(resolve=RESOLVE, crossing_share=CROSSING_SHARE, crossing_floor=CROSSING_FLOOR)
    return env


def window_expression(previous, before, weight, weight_before):
    """Window of a point from the sizes of the two points before it in its row."""
    terms = f"{number(weight)} * $size_{previous}"
    if weight_before:
        sign = "-" if weight_before < 0 else "+"
        terms += f" {sign} {number(abs(weight_before))} * $size_{before}"
    return f"{number(MARGIN)} * ({terms}) + {number(FLOOR)}"


def ramp(slew, thresholds):
    """Full 0 to 100 % time of a straight ramp whose threshold-to-threshold time is slew."""
    lower, upper = thresholds
    return slew / (upper - lower)


def as_edge(thresholds):
    """The table decks' input edge; bare thresholds mean a straight ramp."""
    return thresholds if isinstance(thresholds, Edge) else Edge(*thresholds)


def span(slew, thresholds):
    """Start to end time of the input edge whose threshold-to-threshold time is slew."""
    return as_edge(thresholds).span(slew)


def first_window(slew_s, thresholds):
    # Generous: the output settles within one input edge and a nanosecond at 1 fF
    return span(slew_s, thresholds) + 1e-9


def edges(sense, vdd, thresholds):
    """The rising and the falling input edge, each in a transient of its own."""
    lower, upper = thresholds
    rise = dict(output="rise", delay="cr", slew="tr", slew_from=lower * vdd, slew_to=upper * vdd)
    fall = dict(output="fall", delay="cf", slew="tf", slew_from=upper * vdd, slew_to=lower * vdd)
    first, second = (rise, fall) if sense == POSITIVE else (fall, rise)
    return [dict(first, input="rise", before=0, after=vdd, settle="settle_first"),
            dict(second, input="fall", before=vdd, after=0, settle="settle_last")]


# ----------------------------------------------------------------------
# Arc deck
# ----------------------------------------------------------------------

def shape(slew, thresholds):
    """(time from the edge's start in s, share of swing) of the input edge at a slew (ns)."""
    return as_edge(thresholds).offsets(slew * 1e-9)


def point_name(state, slew, load):
    return f"p{state}_{slew}_{load}"


def scouted(point, name, scout_window):
    """A point whose window and step come from a coarse transient of its own."""
    scout = "scout_" + name
    point.update(scout=scout_window, lower=None,
                 window=f"{number(MARGIN)} * $size_{scout} + {number(FLOOR)}",
                 guide=scout)


def alone_window(slew_s, load_pf, thresholds):
    # Generous for any cell of the kit: a nanosecond and 100 ps a femtofarad
    return first_window(slew_s, thresholds) + load_pf * 1e-10 * 1e3


def arc_points(pin_plan, thresholds, only=None, states=None):
    """Points of every state, rows of increasing load, with window estimates.

    The first two loads of the first row are scouted by a coarse transient,
    whose settle time and slew set the window and step of the real one. The
    first two loads of later rows follow the same load one row up, and later
    loads extrapolate their own row. A point rerun on its own is scouted.
    """
    chosen_states = range(len(pin_plan.states)) if states is None else states
    states = []
    for index in chosen_states:
        state = pin_plan.states[index]
        points, above = [], {}
        for i, slew in enumerate(pin_plan.slews):
            row = []
            for j, load in enumerate(pin_plan.loads):
                name = point_name(index, i, j)
                point = dict(name=name, state=index, i=i, j=j, slew=slew, load=load,
                             span=span(slew * 1e-9, thresholds), shape=shape(slew, thresholds), lower=None,
                             scout=None, needs=[], guide=None, fine=None)
                if j < 2 and j in above:
                    # the input crosses its threshold before the edge ends
                    point["window"] = f"{number(MARGIN)} * $size_{above[j]} + {number(0.5 * point['span'] + FLOOR)}"
                    point["guide"]  = above[j]
                    point["needs"]  = [above[j]]
                elif j == 0:
                    scouted(point, name, number(first_window(slew * 1e-9, thresholds)))
                elif j == 1:
                    scouted(point, name, window_expression(row[-1]["name"], None, load / row[-1]["load"], 0))
                    point["needs"] = [row[-1]["name"]]
                else:
                    last, before = row[-1], row[-2]
                    grow = (load - last["load"]) / (last["load"] - before["load"])
                    point["window"] = window_expression(last["name"], before["name"], 1 + grow, -grow)
                    # the extrapolation can fall where delay flattens at large slews
                    point["lower"]  = window_expression(last["name"], None, 1, 0)
                    point["guide"]  = last["name"]
                    point["needs"]  = [last["name"], before["name"]]
                row.append(point)
            above = {p["j"]: p["name"] for p in row}
            points.extend(row)
        if only is not None:
            chosen = [p for p in points if p["name"] in only]
            names = {p["name"] for p in chosen}
            for point in chosen:
                if any(need not in names for need in point["needs"]):
                    scouted(point, point["name"],
                            number(alone_window(point["slew"] * 1e-9, point["load"], thresholds)))
            points = chosen
        states.append(dict(index=index, label=pin_plan.states[index].label(), side=state.side,
                           sense=state.sense, points=points))
    return states


NETLIST = "sg13g2_stdcell.spice"      # found through the kit's sourcepath


def render_arc(cell, ports, pin_plan, corner, thresholds, run, only=None, fallback=False, netlist=NETLIST,
               states=None, split=1):
    states = arc_points(pin_plan, thresholds, only, states)
    for state in states:
        state["edges"] = edges(state["sense"], corner.vdd, thresholds)
    side_pins = [p for p in ports if p not in (pin_plan.related, pin_plan.output, "VDD", "VSS")]
    return environment().get_template("arc.sp").render(
        cell=cell, ports=ports, netlist=netlist, related=pin_plan.related, output=pin_plan.output,
        side_pins=side_pins, corner=corner, vdd=corner.vdd, run=run,
        states=[s for s in states if s["points"]], mid=0.5 * corner.vdd,
        start=START, steps=STEPS, fallback=fallback, split=split)


# ----------------------------------------------------------------------
# Three-state deck
# ----------------------------------------------------------------------
# An enable transient starts from the DC operating point with the cell
# off and its output held at the other rail through an ideal switch,
# which opens as the measured edge starts, as on a bus that another
# driver has held for long. The nodes between the stacked devices of
# ebufn_2 then sit at their steady state, which a short hold after the
# cell drove the output would not reach for hundreds of nanoseconds.
#
# A disabled output floats, so a disable transient holds it by an ideal
# source at the rail opposite to the level the cell drives, as a second
# driver on the bus would, and ends the delay where the cell's current
# into it falls to the release share of its value before the edge. The
# source takes the whole current, so no load enters and one transient
# serves every load of its slew.

ENABLE_TIMES  = ("t_edge", "t_release", "t_open", "t_edge_end", "t_stop", "t_check", "t_step")
DISABLE_TIMES = ("t_edge", "t_edge_end", "t_stop", "t_check", "t_step")

# The release is read between time points on a current that falls over
# the input edge. At STEPS it came 1.2 % late at 0.6408 ns (typ_1p20V_25C)
# against the same deck with every step divided by ten.
DISABLE_STEPS = 2000


def tristate_state(state, kind, vdd, thresholds):
    lower, upper = thresholds
    rising = state.sense == POSITIVE
    entry = dict(input="rise" if rising else "fall", before=0 if rising else vdd, after=vdd if rising else 0)
    if kind == ENABLE:
        output = state.edge(kind)
        entry.update(output=output, hold=0 if output == "rise" else vdd, description=f"{output}s when enabled",
                     slew_from=(lower if output == "rise" else upper) * vdd,
                     slew_to=(upper if output == "rise" else lower) * vdd)
    else:
        hold = 0 if state.level else vdd
        entry.update(hold=hold, description=f"drives {state.level} against {number(hold)} V until released")
    return entry


def disable_name(state, slew):
    return f"p{state}_{slew}"


def disable_points(pin_plan, thresholds, only=None, states=None):
    """One point for each slew of a disable arc, with a fixed window."""
    chosen_states = range(len(pin_plan.states)) if states is None else states
    found = []
    for index in chosen_states:
        points = []
        for i, slew in enumerate(pin_plan.slews):
            name = disable_name(index, i)
            if only is None or name in only:
                # the step resolves the edge's steep part, which a straight ramp spans whole
                points.append(dict(name=name, state=index, i=i, slew=slew, span=span(slew * 1e-9, thresholds),
                                   shape=shape(slew, thresholds), lower=None, scout=None, needs=[], guide=None,
                                   window=number(first_window(slew * 1e-9, thresholds)),
                                   fine=number(ramp(slew * 1e-9, thresholds) / RESOLVE)))
        state = pin_plan.states[index]
        found.append(dict(index=index, label=state.label(), side=state.side, sense=state.sense, points=points))
    return found


def render_tristate(cell, ports, pin_plan, corner, thresholds, run, release=None, only=None, fallback=False,
                    netlist=NETLIST, states=None, split=1):
    """Three-state deck; release is the disable delay's share of the driving current."""
    if pin_plan.kind == ENABLE:
        states = arc_points(pin_plan, thresholds, only, states)
    else:
        if not (release is not None and 0 < release < 1):
            raise ValueError(f"a disable deck needs a release share between 0 and 1, not {release!r}")
        states = disable_points(pin_plan, thresholds, only, states)
    for state in states:
        plan_state = pin_plan.states[state["index"]]
        state.update(tristate_state(plan_state, pin_plan.kind, corner.vdd, thresholds))
    side_pins = [p for p in ports if p not in (pin_plan.related, pin_plan.output, "VDD", "VSS")]
    return environment().get_template("tristate.sp").render(
        cell=cell, ports=ports, netlist=netlist, kind=pin_plan.kind, related=pin_plan.related,
        output=pin_plan.output, side_pins=side_pins, corner=corner, vdd=corner.vdd, run=run,
        states=[s for s in states if s["points"]], mid=0.5 * corner.vdd,
        times=ENABLE_TIMES if pin_plan.kind == ENABLE else DISABLE_TIMES, release_share=release,
        start=START, steps=STEPS if pin_plan.kind == ENABLE else DISABLE_STEPS, fallback=fallback, split=split)


# ----------------------------------------------------------------------
# Pin capacitance deck
# ----------------------------------------------------------------------
# One transient per input and sensitising state, at the input slew and
# receiver load of the library's capacitance conditions. The window is
# fixed and generous; the settle check catches an output that was still
# moving.

CAPACITANCE_WINDOW = 5e-9      # after each ramp (s)
CAPACITANCE_STEPS  = 500


def capacitance_cases(cell_plan):
    """Input cases: the pin ramps in a sensitising state, the output settles at its levels."""
    cases = []
    for pin, states in cell_plan.capacitance.items():
        for index, state in enumerate(states):
            first, last = state.levels()
            cases.append(dict(name=f"c_{pin.lower()}_{index}", pin=pin, levels=state.side, output=state.output,
                              settle=state.held_levels(), switching=first != last, label=state.label()))
    return cases


def output_cases(cell_plan):
    """Three-state output cases: the output ramps from an ideal source with its driver off."""
    cases = []
    for pin, states in cell_plan.off_states.items():
        for index, levels in enumerate(states):
            label = "&".join(name if value else "!" + name for name, value in levels.items())
            cases.append(dict(name=f"c_{pin.lower()}_{index}", pin=pin, levels=levels, output=None,
                              settle=None, switching=False, label=label))
    return cases


def render_capacitance(cell, ports, cell_plan, corner, thresholds, conditions, run, only=None, fallback=False,
                       netlist=NETLIST, outputs=False, study=()):
    """Capacitance deck; study adds the charge of each candidate window."""
    cases = output_cases(cell_plan) if outputs else capacitance_cases(cell_plan)
    cases = [c for c in cases if only is None or c["name"] in only]
    driven = list(cell_plan.inputs) + (list(cell_plan.off_states) if outputs else [])
    loads = {} if outputs else {pin: conditions.load for pin in cell_plan.outputs}
    full = ramp(conditions.slew * 1e-9, thresholds)
    return environment().get_template("pincap.sp").render(
        cell=cell, ports=ports, netlist=netlist, driven=driven, loads=loads, corner=corner,
        vdd=corner.vdd, run=run, cases=cases, start=START, ramp=full, window=CAPACITANCE_WINDOW + full,
        # the step resolves the ramp too, whose current is the charge
        step=min((CAPACITANCE_WINDOW + 2 * full) / CAPACITANCE_STEPS, full / RESOLVE),
        mid=0.5 * corner.vdd, study=study, fallback=fallback)
