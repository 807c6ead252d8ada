# ----------------------------------------------------------------------
# jobs.py
# Characterisation jobs and their measured points
# ----------------------------------------------------------------------

import re

from .. import config, kit
from ..run import Job, JobResult
from .edge import Edge
from .decks import (NETLIST, SETTLED, capacitance_cases, disable_name, output_cases, render_arc,
                    render_capacitance, render_tristate)
from .measure import (ARC_QUANTITIES, CAP_QUANTITIES, DISABLE_QUANTITIES, ENABLE_QUANTITIES, ENABLE_SCOUT,
                      OUTPUT_QUANTITIES, check_released, check_settled)
from .plan import COMBINATIONAL, DISABLE, ENABLE, NotBuilt, PlanError

POINT = re.compile(r"^p(\d+)_(\d+)(?:_(\d+))?$")


class CapacitanceError(Exception):
    pass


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


def input_edge(template, shape=None):
    """The library's slew thresholds with the table decks' input edge, by default the library's own."""
    return Edge(*thresholds(template), shape=config.load().edge if shape is None else shape)


def arc_job(cell, ports, pin_plan, corner, shares, run, netlist=NETLIST, states=None, name=None, split=1):
    states = list(range(len(pin_plan.states))) if states is None else states
    names = [f"p{s}_{i}_{j}" for s in states
             for i in range(len(pin_plan.slews)) for j in range(len(pin_plan.loads))]

    def render(only=None, fallback=False):
        return render_arc(cell, ports, pin_plan, corner, shares, run, only=only, fallback=fallback,
                          netlist=netlist, states=states, split=split)

    def check(result):
        state = pin_plan.states[int(POINT.match(result.name).group(1))]
        first, last = (level * corner.vdd for level in state.levels())
        return check_settled(result, first, last, corner.vdd, SETTLED)

    return Job(name=name or f"{corner.name}/{cell}/{pin_plan.key()}", render=render, points=names,
               expected=ARC_QUANTITIES, check=check)


def arc_jobs(cell, ports, pin_plan, corner, shares, run, netlist=NETLIST, split=1):
    """One job for each side state, so that a pool of workers ends together."""
    return [arc_job(cell, ports, pin_plan, corner, shares, run, netlist, states=[index],
                    name=f"{corner.name}/{cell}/{pin_plan.key()}/state-{index}", split=split)
            for index in range(len(pin_plan.states))]


# ----------------------------------------------------------------------
# Three-state jobs
# ----------------------------------------------------------------------

def tristate_job(cell, ports, pin_plan, corner, shares, run, release=None, netlist=NETLIST, states=None,
                 name=None, split=1):
    states = list(range(len(pin_plan.states))) if states is None else states
    if pin_plan.kind == DISABLE:
        if release is None:
            raise PlanError(f"{cell}: disable arc from {pin_plan.related} without a release share")
        names = [disable_name(s, i) for s in states for i in range(len(pin_plan.slews))]
    else:
        names = [f"p{s}_{i}_{j}" for s in states
                 for i in range(len(pin_plan.slews)) for j in range(len(pin_plan.loads))]

    def render(only=None, fallback=False):
        return render_tristate(cell, ports, pin_plan, corner, shares, run, release=release, only=only,
                               fallback=fallback, netlist=netlist, states=states, split=split)

    def check(result):
        state = pin_plan.states[int(POINT.match(result.name).group(1))]
        level = state.level * corner.vdd
        if pin_plan.kind == ENABLE:
            return check_settled(result, corner.vdd - level, level, corner.vdd, SETTLED)
        return check_released(result, state.level, release)

    enable = pin_plan.kind == ENABLE
    return Job(name=name or f"{corner.name}/{cell}/{pin_plan.key()}", render=render, points=names,
               expected=ENABLE_QUANTITIES if enable else DISABLE_QUANTITIES, check=check,
               scouted=ENABLE_SCOUT if enable else None)


def pin_jobs(cell, ports, pin_plan, corner, shares, run, netlist=NETLIST, split=1, release=None):
    """Jobs of one pin plan: one per state, but a disable arc's states share one job.

    split divides every transient's largest step, for a study of what the
    step moves; characterisation leaves it at 1. release is the disable
    delay's share of the driving current.
    """
    if pin_plan.kind == COMBINATIONAL:
        return arc_jobs(cell, ports, pin_plan, corner, shares, run, netlist, split)
    if pin_plan.kind == DISABLE:
        return [tristate_job(cell, ports, pin_plan, corner, shares, run, release, netlist, split=split)]
    return [tristate_job(cell, ports, pin_plan, corner, shares, run, netlist=netlist, states=[index],
                         name=f"{corner.name}/{cell}/{pin_plan.key()}/state-{index}", split=split)
            for index in range(len(pin_plan.states))]


# ----------------------------------------------------------------------
# Capacitance jobs
# ----------------------------------------------------------------------

def capacitance_job(cell, ports, plan, corner, shares, conditions, run, netlist=NETLIST, outputs=False, study=()):
    """Input pins, or with outputs the three-state outputs with their drivers off."""
    cases = {c["name"]: c for c in (output_cases(plan) if outputs else capacitance_cases(plan))}

    def render(only=None, fallback=False):
        return render_capacitance(cell, ports, plan, corner, shares, conditions, run, only=only,
                                  fallback=fallback, netlist=netlist, outputs=outputs, study=study)

    def check(result):
        case = cases[result.name]
        if case["settle"] is None:
            return result
        first, last = (None if level is None else level * corner.vdd for level in case["settle"])
        return check_settled(result, first, last, corner.vdd, SETTLED)

    expected = OUTPUT_QUANTITIES if outputs else CAP_QUANTITIES
    if study:
        # a window that ends at the output's crossing has none where the output holds its level
        expected = {name: expected + tuple(f"{window['name']}_{what}_{edge}" for window in study
                                           if window["kind"] != "output" or case["switching"]
                                           for what in ("charge", "level") for edge in ("rise", "fall"))
                    for name, case in cases.items()}
    suffix = "output-capacitance" if outputs else "capacitance"
    return Job(name=f"{corner.name}/{cell}/{suffix}", render=render, points=list(cases), expected=expected,
               check=check)


def cell_jobs(plan, corner, template, run, conditions, release, shape=None):
    ports, _ = kit.subckt(plan.cell)
    shares = input_edge(template, shape)
    jobs = [job for pin_plan in plan.pins
            for job in pin_jobs(plan.cell, ports, pin_plan, corner, shares, run, release=release)]
    jobs.append(capacitance_job(plan.cell, ports, plan, corner, shares, conditions, run))
    if plan.off_states:
        jobs.append(capacitance_job(plan.cell, ports, plan, corner, shares, conditions, run, outputs=True))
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
        names = {(s, i, j): point_key(pin_plan.kind, s, i, j) for s in range(len(pin_plan.states))
                 for i in range(len(pin_plan.slews)) for j in range(len(pin_plan.loads))}
        missing = sorted({name for name in names.values() if name not in result.values})
        if missing:
            points["failed"][pin_plan.key()] = [f"{len(missing)} points not measured, first {missing[0]}"]
            continue
        states = []
        for s, state in enumerate(pin_plan.states):
            tables = {}
            for name, quantity in state_quantities(pin_plan.kind, state):
                tables[name] = [[result.values[names[(s, i, j)]][quantity] * 1e9
                                 for j in range(len(pin_plan.loads))]
                                for i in range(len(pin_plan.slews))]
            states.append({"side": state.side, "sense": state.sense, "level": state.level,
                           "label": state.label(), "tables": tables})
        points["pins"].append({"output": pin_plan.output, "related": pin_plan.related, "kind": pin_plan.kind,
                               "slews": list(pin_plan.slews), "loads": list(pin_plan.loads),
                               "states": states})

    inputs  = {pin: [state.label() for state in states] for pin, states in plan.capacitance.items()}
    outputs = {pin: [case["label"] for case in output_cases(plan) if case["pin"] == pin] for pin in plan.off_states}
    for suffix, pins in (("capacitance", inputs), ("output-capacitance", outputs)):
        result = by_name.get(f"{corner.name}/{plan.cell}/{suffix}")
        if result is None:
            continue
        if result.reruns:
            points["reruns"][suffix] = result.reruns
        if not result.ok:
            points["failed"][suffix] = result.failures
            continue
        try:
            for pin, labels in pins.items():
                points["capacitance"][pin] = charges(result, pin, labels, corner.vdd)
        except CapacitanceError as error:
            points["failed"][suffix] = [str(error)]
    return points


def point_key(kind, state, slew, load):
    """Point that measured one table entry; a disable point serves every load of its slew."""
    return disable_name(state, slew) if kind == DISABLE else f"p{state}_{slew}_{load}"


def state_quantities(kind, state):
    """Table name and measure of each table one state gives."""
    if kind == COMBINATIONAL:
        return (("cell_rise", "cr"), ("cell_fall", "cf"), ("rise_transition", "tr"), ("fall_transition", "tf"))
    edge = state.edge(kind)
    # a disable arc's transition repeats its delay, as the kit's tables do
    return ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew" if kind == ENABLE else "delay"))


def capacitance_of(charge, level, edge, vdd):
    """Capacitance (pF) of a window's charge over the swing of the pin within it."""
    swing = level if edge == "rise" else vdd - level
    if not swing > 0:
        raise CapacitanceError(f"the pin moved {swing:.4g} V within the {edge} window")
    # source current is negative while it charges the pin
    return (-charge if edge == "rise" else charge) / swing * 1e12


def charges(result, pin, labels, vdd):
    """Rise and fall capacitance of a pin (pF): the mean over its cases, and their least and greatest."""
    found = {"rise": [], "fall": []}
    cases = []
    for index, label in enumerate(labels):
        values = result.values[f"c_{pin.lower()}_{index}"]
        case = {"label": label}
        for edge in ("rise", "fall"):
            case[edge] = capacitance_of(values[f"charge_{edge}"], values[f"level_{edge}"], edge, vdd)
            found[edge].append(case[edge])
        cases.append(case)
    rises, falls = found["rise"], found["fall"]
    return {"rise": sum(rises) / len(rises), "fall": sum(falls) / len(falls), "cases": cases,
            "rise_range": [min(rises), max(rises)], "fall_range": [min(falls), max(falls)]}
