# ----------------------------------------------------------------------
# effective.py
# Effective pin capacitance seen by a kit inverter
# ----------------------------------------------------------------------

from .. import kit
from ..run import Job
from .decks import NETLIST, SETTLED, START, environment, output_cases, ramp
from .measure import check_settled

# ----------------------------------------------------------------------
# Bisection settings
# ----------------------------------------------------------------------
# The bracket spans a factor of 1000, so 16 halvings of its logarithm
# leave a factor of 1.0001. Each transient waits WINDOW after each ramp,
# or longer where a caller knows the receiver to be slower, which also
# lets the greatest stand-in settle. The largest step is held
# to a share of the ramp and to STEP_CEILING, so that a receiver and a
# stand-in of equal delay are resolved alike.

DRIVER       = "sg13g2_inv_1"
LOW          = 0.1e-15     # least stand-in capacitor (F)
HIGH         = 100e-15     # greatest stand-in capacitor (F)
ITERATIONS   = 16
WINDOW       = 1e-9        # after each ramp (s)
STEP_SHARE   = 20          # largest step is the ramp over this
STEP_CEILING = 5e-12       # and at most this (s)

MEASURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")


class EffectiveError(Exception):
    pass


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def effective_cases(cell_plan, slews, outputs=False):
    """Every input, sensitising state and driver slew (ns) of a cell.

    With outputs, every three-state output in each state that turns its driver off.
    """
    found = []
    if outputs:
        for case in output_cases(cell_plan):
            index = case["name"].rsplit("_", 1)[1]
            found += [dict(name=f"e_{case['pin'].lower()}_{index}_{position}", pin=case["pin"],
                           levels=case["levels"], output=None, settle=None, label=case["label"], slew=slew)
                      for position, slew in enumerate(slews)]
        return found
    for pin, states in cell_plan.capacitance.items():
        for index, state in enumerate(states):
            for position, slew in enumerate(slews):
                found.append(dict(name=f"e_{pin.lower()}_{index}_{position}", pin=pin, levels=state.side,
                                  output=state.output, settle=state.held_levels(), label=state.label(),
                                  slew=slew))
    return found


def quantities(settled=True):
    """Every measure that a case must print; settled adds the receiver output's levels."""
    names = list(MEASURES) + (["settle_first", "settle_last"] if settled else [])
    for end in ("low", "high"):
        names += [f"{end}_{measure}" for measure in MEASURES]
    for count in range(ITERATIONS):
        names += [f"trial_{measure}_{count}" for measure in MEASURES]
    names += [f"capacitance_{measure}" for measure in MEASURES]
    return tuple(names)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def driver_ports(ports, output, source):
    """Port nodes of the driver inverter, its output on output and input on source."""
    nodes = {"Y": output, "A": source, "VDD": "VDD", "VSS": "VSS"}
    if sorted(ports) != sorted(nodes):
        raise EffectiveError(f"{DRIVER}: ports {ports}, not Y, A, VDD and VSS")
    return [nodes[port] for port in ports]


def measures(vdd, thresholds, ports):
    lower, upper = thresholds
    found = []
    for name in MEASURES:
        kind, edge = name.split("_")
        rising = edge == "rise"
        node = f"stand_{name}"
        found.append(dict(name=name, kind=kind, edge=edge, node=node,
                          source_edge="fall" if rising else "rise",
                          start="t_rise" if rising else "t_fall",
                          slew_from=(lower if rising else upper) * vdd,
                          slew_to=(upper if rising else lower) * vdd,
                          ports=driver_ports(ports, node, "stand")))
    return found


def render_effective(cell, ports, outputs, case, corner, thresholds, load, run, driver, netlist=NETLIST,
                     fallback=False, window=WINDOW):
    """Deck of one case; driver is the driver's port list; load (pF) is on every output."""
    full = ramp(case["slew"] * 1e-9, thresholds)
    # the driver is a kit cell, whatever netlist holds the receiver
    netlists = [NETLIST] if netlist == NETLIST else [NETLIST, netlist]
    # a three-state output is the pin itself, and takes no receiver load
    loaded = [pin for pin in outputs if pin != case["pin"]]
    return environment().get_template("effcap.sp").render(
        cell=cell, ports=ports, outputs=loaded, case=case, corner=corner, vdd=corner.vdd, run=run,
        netlists=netlists, fallback=fallback, load=load, mid=0.5 * corner.vdd,
        driver=dict(cell=DRIVER, ports=driver_ports(driver, case["pin"], "drive")),
        measures=measures(corner.vdd, thresholds, driver), low=LOW, high=HIGH, iterations=ITERATIONS,
        start=START, ramp=full, window=max(window, WINDOW), step=min(full / STEP_SHARE, STEP_CEILING))


# ----------------------------------------------------------------------
# Job and its checks
# ----------------------------------------------------------------------

def check_bracket(result):
    """Each measure of the receiver must lie strictly between those of the bracket's ends."""
    for measure in MEASURES:
        target = result.values.get(measure)
        low, high = result.values.get(f"low_{measure}"), result.values.get(f"high_{measure}")
        if None in (target, low, high):
            continue
        if not low < target < high:
            result.failures.append(f"{result.name}_{measure}: the bisection does not bracket {target:.4g} "
                                   f"(stand-ins give {low:.4g} at {LOW:.3g} F and {high:.4g} at {HIGH:.3g} F)")
    return result


def effective_job(cell, ports, plan, case, corner, thresholds, load, run, netlist=NETLIST, driver=None,
                  window=WINDOW):
    driver = driver or kit.subckt(DRIVER)[0]

    def render(only=None, fallback=False):
        return render_effective(cell, ports, plan.outputs, case, corner, thresholds, load, run, driver,
                                netlist=netlist, fallback=fallback, window=window)

    def check(result):
        if case["settle"] is None:
            return check_bracket(result)
        first, last = (None if level is None else level * corner.vdd for level in case["settle"])
        return check_bracket(check_settled(result, first, last, corner.vdd, SETTLED))

    return Job(name=f"{corner.name}/{cell}/effective/{case['name']}", render=render, points=[case["name"]],
               expected=quantities(case["output"] is not None), check=check)


def effective_values(result, case):
    """Capacitances (pF) and the receiver's delays and transitions (ns) of one case."""
    if not result.ok:
        raise EffectiveError(f"{result.name}: {'; '.join(result.failures[:3])}")
    values = result.values.get(case["name"])
    if values is None:
        raise EffectiveError(f"{result.name}: case {case['name']} not measured")
    found = {f"capacitance_{m}": values[f"capacitance_{m}"] * 1e12 for m in MEASURES}
    found.update({m: values[m] * 1e9 for m in MEASURES})
    return found
