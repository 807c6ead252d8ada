# ----------------------------------------------------------------------
# jobs.py
# Characterisation jobs and their measured points
# ----------------------------------------------------------------------

import re

from .. import kit
from ..run import Job, JobResult
from .decks import (NETLIST, SETTLED, capacitance_cases, expected_levels, render_arc,
                    render_capacitance)
from .measure import ARC_QUANTITIES, CAP_QUANTITIES, check_settled
from .plan import NotBuilt

POINT = re.compile(r"^p(\d+)_(\d+)_(\d+)$")


def thresholds(template):
    """Slew thresholds as shares of the swing; delay thresholds must be 50 %."""
    header = dict(template.header)
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        if float(header[name]) != 50:
            raise NotBuilt(f"{name} is {header[name]}; the decks measure delay at 50 %")
    lower = float(header["slew_lower_threshold_pct_rise"])
    upper = float(header["slew_upper_threshold_pct_rise"])
    if (lower, upper) != (float(header["slew_lower_threshold_pct_fall"]),
                          float(header["slew_upper_threshold_pct_fall"])):
        raise NotBuilt("rise and fall slew thresholds differ")
    if float(header["slew_derate_from_library"]) != 1:
        raise NotBuilt("slew_derate_from_library is not 1")
    return lower / 100, upper / 100


def arc_job(cell, ports, pin_plan, corner, shares, run, netlist=NETLIST, states=None, name=None):
    states = list(range(len(pin_plan.states))) if states is None else states
    names = [f"p{s}_{i}_{j}" for s in states
             for i in range(len(pin_plan.slews)) for j in range(len(pin_plan.loads))]

    def render(only=None, fallback=False):
        return render_arc(cell, ports, pin_plan, corner, shares, run, only=only, fallback=fallback,
                          netlist=netlist, states=states)

    def check(result):
        state = pin_plan.states[int(POINT.match(result.name).group(1))]
        first, last = expected_levels(state.sense, corner.vdd)
        return check_settled(result, first, last, corner.vdd, SETTLED)

    return Job(name=name or f"{corner.name}/{cell}/{pin_plan.key()}", render=render, points=names,
               expected=ARC_QUANTITIES, check=check)


def arc_jobs(cell, ports, pin_plan, corner, shares, run, netlist=NETLIST):
    """One job for each side state, so that a pool of workers ends together."""
    return [arc_job(cell, ports, pin_plan, corner, shares, run, netlist, states=[index],
                    name=f"{corner.name}/{cell}/{pin_plan.key()}/state-{index}")
            for index in range(len(pin_plan.states))]


def capacitance_job(cell, ports, plan, corner, shares, run, netlist=NETLIST):
    cases = {c["name"]: c for c in capacitance_cases(plan)}

    def render(only=None, fallback=False):
        return render_capacitance(cell, ports, plan, corner, shares, run, only=only, fallback=fallback,
                                  netlist=netlist)[0]

    def check(result):
        case = cases[result.name]
        first, last = expected_levels(case["sense"], corner.vdd)
        return check_settled(result, first, last, corner.vdd, SETTLED)

    return Job(name=f"{corner.name}/{cell}/capacitance", render=render, points=list(cases),
               expected=CAP_QUANTITIES, check=check)


def cell_jobs(plan, corner, template, run):
    ports, _ = kit.subckt(plan.cell)
    shares = thresholds(template)
    jobs = [job for pin_plan in plan.pins for job in arc_jobs(plan.cell, ports, pin_plan, corner, shares, run)]
    jobs.append(capacitance_job(plan.cell, ports, plan, corner, shares, run))
    return jobs


# ----------------------------------------------------------------------
# Points of a cell from its job results
# ----------------------------------------------------------------------

def merged(results):
    """The jobs of one related pin as one result; any failure fails them all."""
    whole = JobResult(name=results[0].name)
    for result in results:
        whole.values.update(result.values)
        whole.failures += result.failures
        whole.reruns += result.reruns
    return whole


def cell_points(plan, corner, results, run):
    """Measured tables (ns) and capacitances (pF) of one cell at one corner."""
    by_name = {r.name: r for r in results}
    points = {"cell": plan.cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "run": run, "pins": [], "capacitance": {}, "failed": {}, "reruns": {}}

    for pin_plan in plan.pins:
        stem = f"{corner.name}/{plan.cell}/{pin_plan.key()}"
        mine = [r for name, r in by_name.items() if name == stem or name.startswith(stem + "/state-")]
        if not mine:
            points["failed"][pin_plan.key()] = ["no job ran"]
            continue
        result = merged(mine)
        if result.reruns:
            points["reruns"][pin_plan.key()] = result.reruns
        if not result.ok:
            points["failed"][pin_plan.key()] = result.failures
            continue
        missing = [f"p{s}_{i}_{j}" for s in range(len(pin_plan.states)) for i in range(len(pin_plan.slews))
                   for j in range(len(pin_plan.loads)) if f"p{s}_{i}_{j}" not in result.values]
        if missing:
            points["failed"][pin_plan.key()] = [f"{len(missing)} points not measured, first {missing[0]}"]
            continue
        states = []
        for s, state in enumerate(pin_plan.states):
            tables = {}
            for name, quantity in (("cell_rise", "cr"), ("cell_fall", "cf"),
                                   ("rise_transition", "tr"), ("fall_transition", "tf")):
                tables[name] = [[result.values[f"p{s}_{i}_{j}"][quantity] * 1e9
                                 for j in range(len(pin_plan.loads))]
                                for i in range(len(pin_plan.slews))]
            states.append({"side": state.side, "sense": state.sense, "label": state.label(),
                           "tables": tables})
        points["pins"].append({"output": pin_plan.output, "related": pin_plan.related,
                               "slews": list(pin_plan.slews), "loads": list(pin_plan.loads),
                               "states": states})

    result = by_name.get(f"{corner.name}/{plan.cell}/capacitance")
    if result is None:
        return points
    if result.reruns:
        points["reruns"]["capacitance"] = result.reruns
    if not result.ok:
        points["failed"]["capacitance"] = result.failures
    else:
        for pin, states in plan.capacitance.items():
            rises, falls, cases = [], [], []
            for index, state in enumerate(states):
                values = result.values[f"c_{pin.lower()}_{index}"]
                # source current is negative while it charges the pin
                rise = -values["charge_rise"] / corner.vdd * 1e12
                fall = values["charge_fall"] / corner.vdd * 1e12
                rises.append(rise)
                falls.append(fall)
                cases.append({"label": state.label(), "rise": rise, "fall": fall})
            points["capacitance"][pin] = {"rise": sum(rises) / len(rises), "fall": sum(falls) / len(falls),
                                          "cases": cases}
    return points
