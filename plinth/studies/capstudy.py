# ----------------------------------------------------------------------
# capstudy.py
# Charge windows of pin capacitance against effective capacitance
# ----------------------------------------------------------------------

import math
import statistics
from pathlib import Path

from liberty.parser import parse_liberty

from .. import config, kit
from ..characterise.effective import DRIVER, EffectiveError, effective_cases, effective_job, effective_values
from ..characterise.decks import output_cases
from ..characterise.jobs import CapacitanceError, capacitance_job, capacitance_of, charges, thresholds
from ..characterise.plan import plan_cell
from ..liberty.reader import read_template
from ..run import run_jobs

CORNER    = "typ_1p20V_25C"
LIMIT_PCT = 5.0            # written against effective capacitance at the middle slew
EDGES     = ("rise", "fall")


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------
# Candidate windows
# ----------------------------------------------------------------------
# Each window starts at the quiet instant before an edge of the ideal
# ramp and ends as its kind says. Its capacitance is its charge over the
# swing of the pin within it. A window that ends at the output's crossing
# has none where the output holds its level (three-state enable pins),
# so it cannot serve the whole library and is not chosen.

WINDOWS = (
    dict(name="whole",    kind="whole",  text="whole swing, to the quiet instant before the next edge"),
    dict(name="ramp",     kind="share",  share=0.0,  text="input ramp alone"),
    dict(name="ramp_25",  kind="share",  share=0.25, text="ramp and a quarter of its time after"),
    dict(name="ramp_50",  kind="share",  share=0.5,  text="ramp and half of its time after"),
    dict(name="ramp_100", kind="share",  share=1.0,  text="ramp and its whole time after"),
    dict(name="half",     kind="half",   text="first half of the ramp, to the input's 50 % point"),
    dict(name="output",   kind="output", text="to the output's 50 % crossing"),
)
ELIGIBLE = tuple(w["name"] for w in WINDOWS if w["kind"] != "output")


def window_capacitance(values, name, edge, vdd):
    """Capacitance (pF) of one window and edge of a case."""
    try:
        return capacitance_of(values[f"{name}_charge_{edge}"], values[f"{name}_level_{edge}"], edge, vdd)
    except CapacitanceError as error:
        raise StudyError(f"window {name}: {error}")


def driver_slews(template):
    """Smallest, middle and largest shipped slew of the driver's own table."""
    slews = template.cell(DRIVER).pin("Y").timing[0].tables["cell_rise"].index_1
    return slews[0], slews[len(slews) // 2], slews[-1]


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def errors(windows, effective, name):
    """Relative error of a window against the judge, over every case it has."""
    found = []
    for (cell, pin, label, edge, slew), judge in effective.items():
        value = windows[(cell, pin, label, edge)].get(name)
        if value is not None:
            found.append(value / judge - 1)
    return found


def mean(values):
    values = list(values)
    if not values:
        raise StudyError("no values to average")
    return sum(values) / len(values)


def rms(values):
    if not values:
        raise StudyError("no cases to judge")
    return math.sqrt(sum(v * v for v in values) / len(values))


def scores(windows, effective):
    """RMS, median and worst relative error of each window, and its count of cases."""
    table = {}
    for window in WINDOWS:
        found = errors(windows, effective, window["name"])
        if not found:
            continue
        table[window["name"]] = dict(rms=rms(found), median=statistics.median(abs(e) for e in found),
                                     worst=max(found, key=abs), cases=len(found))
    return table


def choose(table, cases):
    """The eligible window of least RMS error; it must cover every case."""
    eligible = [name for name in table if name in ELIGIBLE and table[name]["cases"] == cases]
    if not eligible:
        raise StudyError("no eligible window covers every case")
    return min(eligible, key=lambda name: table[name]["rms"])


def deck_window(written, windows):
    """Candidate whose values the capacitance deck's own window reproduces, or None."""
    if not written:
        return None
    for window in WINDOWS:
        name = window["name"]
        if all(key in windows and windows[key].get(name) is not None
               and math.isclose(value, windows[key][name], rel_tol=1e-6)
               for key, value in written.items()):
            return name
    return None


def misses(pins, limit_pct=LIMIT_PCT):
    """Pins whose written capacitance lies more than the limit from their effective capacitance."""
    return {key: entry for key, entry in pins.items()
            if abs(entry["written"] / entry["effective"] - 1) * 100 > limit_pct}


# ----------------------------------------------------------------------
# The kit's own figures, read only to compare
# ----------------------------------------------------------------------

def kit_capacitances(path, pins):
    """capacitance and the rise and fall ranges (pF) of each (cell, pin) in a shipped file."""
    library = parse_liberty(Path(path).read_text())
    found = {}
    for cell, pin in pins:
        group = library.get_group("cell", cell).get_group("pin", pin)
        entry = {"capacitance": float(group["capacitance"])}
        for edge in EDGES:
            value = group.get(f"{edge}_capacitance_range")
            if value is None:
                raise StudyError(f"{cell}/{pin}: the kit's file has no {edge}_capacitance_range")
            entry[f"{edge}_range"] = tuple(float(v) for v in value)
        found[(cell, pin)] = entry
    return found


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def study(cells, workers, run, runs):
    library = config.load()
    corner = library.corner(CORNER)
    template = read_template(kit.shipped_liberty(CORNER))
    shares = thresholds(template)
    slews = driver_slews(template)
    conditions = library.capacitance

    jobs, plans, cases = [], {}, {}
    for cell in cells:
        plan = plan_cell(template.cell(cell))
        plans[cell] = plan
        ports, _ = kit.subckt(cell)
        jobs.append(capacitance_job(cell, ports, plan, corner, shares, conditions, run, study=WINDOWS))
        if plan.off_states:
            jobs.append(capacitance_job(cell, ports, plan, corner, shares, conditions, run, outputs=True,
                                        study=WINDOWS))
        for case in effective_cases(plan, slews) + effective_cases(plan, slews, outputs=True):
            cases[(cell, case["name"])] = case
            jobs.append(effective_job(cell, ports, plan, case, corner, shares, conditions.load, run))

    def progress(result):
        print(f"  {result.name:52s} {'ok' if result.ok else 'FAILED':6s} {result.transients:4d} transients "
              f"{result.wall:7.1f} s", flush=True)

    results = {r.name: r for r in run_jobs(jobs, runs, workers=workers, progress=progress)}
    failed = {name: r.failures[:3] for name, r in results.items() if not r.ok}
    if failed:
        raise StudyError("failed jobs: " + "; ".join(f"{name}: {reasons}" for name, reasons in failed.items()))

    windows, written, pins = {}, {}, {}
    for cell, plan in plans.items():
        result = results[f"{CORNER}/{cell}/capacitance"]
        for pin, states in plan.capacitance.items():
            labels = [state.label() for state in states]
            try:
                measured = charges(result, pin, labels, corner.vdd)
            except CapacitanceError as error:
                raise StudyError(f"{cell}/{pin}: {error}")
            pins[(cell, pin)] = {"rise": measured["rise"], "fall": measured["fall"],
                                 "written": 0.5 * (measured["rise"] + measured["fall"]),
                                 "rise_range": measured["rise_range"], "fall_range": measured["fall_range"]}
            for index, label in enumerate(labels):
                values = result.values[f"c_{pin.lower()}_{index}"]
                for edge in EDGES:
                    key = (cell, pin, label, edge)
                    written[key] = measured["cases"][index][edge]
                    windows[key] = {w["name"]: window_capacitance(values, w["name"], edge, corner.vdd)
                                    for w in WINDOWS if f"{w['name']}_charge_{edge}" in values}
            pins[(cell, pin)]["whole"] = mean(windows[key]["whole"] for key in windows if key[:2] == (cell, pin))

    # a three-state output's range is its own value at both ends, as the writer has it
    outputs = {}
    for cell, plan in plans.items():
        for pin in plan.off_states:
            result = results[f"{CORNER}/{cell}/output-capacitance"]
            for case in output_cases(plan):
                if case["pin"] != pin:
                    continue
                values = result.values[case["name"]]
                for edge in EDGES:
                    outputs[(cell, pin, case["label"], edge)] = {
                        "whole": window_capacitance(values, "whole", edge, corner.vdd),
                        "written": capacitance_of(values[f"charge_{edge}"], values[f"level_{edge}"], edge,
                                                  corner.vdd)}
            mine = {key: entry for key, entry in outputs.items() if key[:2] == (cell, pin)}
            rise, fall = (mean(entry["written"] for key, entry in mine.items() if key[3] == edge) for edge in EDGES)
            pins[(cell, pin)] = {"rise": rise, "fall": fall, "written": 0.5 * (rise + fall),
                                 "rise_range": (rise, rise), "fall_range": (fall, fall),
                                 "whole": mean(entry["whole"] for entry in mine.values())}

    # a three-state output is judged beside the inputs, and takes no part in the choice
    effective, matched, judged = {}, {}, {}
    for (cell, name), case in cases.items():
        try:
            values = effective_values(results[f"{CORNER}/{cell}/effective/{name}"], case)
        except EffectiveError as error:
            raise StudyError(str(error))
        for edge in EDGES:
            key = (cell, case["pin"], case["label"], edge, case["slew"])
            judged[key] = values[f"capacitance_delay_{edge}"]
            if case["output"] is not None:
                effective[key] = values[f"capacitance_delay_{edge}"]
                matched[key] = values[f"capacitance_slew_{edge}"]

    middle = slews[1]
    for (cell, pin), entry in pins.items():
        entry["effective"] = mean(value for key, value in judged.items() if key[:2] == (cell, pin)
                                  and key[4] == middle)
    for (cell, pin, label, edge), entry in outputs.items():
        entry["effective"] = [judged[(cell, pin, label, edge, slew)] for slew in slews]

    table = scores(windows, effective)
    chosen = choose(table, len(effective))
    return dict(run=run, corner=corner, conditions=conditions, slews=slews, cells=cells, windows=windows,
                effective=effective, matched=matched, outputs=outputs, table=table, chosen=chosen,
                deck=deck_window(written, windows), pins=pins,
                kit=kit_capacitances(kit.shipped_liberty(CORNER), list(pins)),
                transients=sum(r.transients for r in results.values()),
                cpu=sum(r.cpu for r in results.values()))


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def femto(value):
    return f"{value * 1e3:.3f}"


def percent(value):
    return f"{value * 100:+.1f}"


def short(cell):
    return cell.removeprefix("sg13g2_")


def window_rows(found):
    lines = ["| Window | Ends at | RMS error (%) | Median of absolute error (%) | Worst error (%) | Cases |",
             "|--------|---------|---------------|-------------------------------|-----------------|-------|"]
    for window in WINDOWS:
        entry = found["table"].get(window["name"])
        if entry is None:
            continue
        lines.append(f"| {window['name']} | {window['text']} | {entry['rms'] * 100:.1f} | "
                     f"{entry['median'] * 100:.1f} | {percent(entry['worst'])} | {entry['cases']} |")
    return lines


def case_rows(found):
    slews = found["slews"]
    heads = [f"Delay, {s} ns" for s in slews] + [f"Transition, {s} ns" for s in slews]
    lines = ["| Cell | Pin | State | Edge | " + " | ".join(heads) + " |",
             "|------|-----|-------|------|" + "------|" * len(heads)]
    for (cell, pin, label, edge) in found["windows"]:
        delays = [found["effective"][(cell, pin, label, edge, s)] for s in slews]
        matched = [found["matched"][(cell, pin, label, edge, s)] for s in slews]
        lines.append(f"| {short(cell)} | {pin} | {label} | {edge} | " + " | ".join(femto(v) for v in delays)
                     + " | " + " | ".join(femto(v) for v in matched) + " |")
    return lines


def value_rows(found):
    names = [w["name"] for w in WINDOWS]
    lines = ["| Cell | Pin | State | Edge | " + " | ".join(names) + " |",
             "|------|-----|-------|------|" + "------|" * len(names)]
    for (cell, pin, label, edge), values in found["windows"].items():
        cells = [femto(values[name]) if name in values else "none" for name in names]
        lines.append(f"| {short(cell)} | {pin} | {label} | {edge} | " + " | ".join(cells) + " |")
    return lines


def kit_rows(found):
    lines = ["| Cell | Pin | Kit | Kit rise range | Kit fall range | Whole swing | Written | Written rise range "
             "| Written fall range | Effective | Written to effective (%) | Written to kit (%) "
             "| Whole swing to kit (%) |",
             "|------|-----|-----|----------------|----------------|-------------|---------|--------------------"
             "|--------------------|-----------|--------------------------|--------------------"
             "|------------------------|"]
    for (cell, pin), entry in found["pins"].items():
        kit_entry = found["kit"][(cell, pin)]
        whole = entry["whole"]
        ranges = [f"{femto(low)} to {femto(high)}" for low, high in
                  (kit_entry["rise_range"], kit_entry["fall_range"], entry["rise_range"], entry["fall_range"])]
        lines.append(f"| {short(cell)} | {pin} | {femto(kit_entry['capacitance'])} | {ranges[0]} | {ranges[1]} "
                     f"| {femto(whole)} | {femto(entry['written'])} | {ranges[2]} | {ranges[3]} "
                     f"| {femto(entry['effective'])} | {percent(entry['written'] / entry['effective'] - 1)} "
                     f"| {percent(entry['written'] / kit_entry['capacitance'] - 1)} "
                     f"| {percent(whole / kit_entry['capacitance'] - 1)} |")
    return lines


def output_rows(found):
    if not found["outputs"]:
        return ["No cell of the study has a three-state output."]
    slews = found["slews"]
    heads = [f"Effective, {s} ns" for s in slews]
    lines = [f"A three-state output with its driver off loads a net that another cell drives, and its own "
             f"capacitance is also part of its own load axis. Its effective capacitance was found as an input's, "
             f"with the kit {DRIVER} driving the output and the other inputs holding its driver off, and it took "
             f"no part in the choice. The table below gives the output's capacitance in fF with the deck's window "
             f"(written) and over the whole swing, against its effective capacitance at each driver slew. The two "
             f"errors are at the middle slew of {slews[1]} ns.",
             "",
             "| Cell | Pin | State | Edge | Whole swing | Written | " + " | ".join(heads)
             + " | Written to effective (%) | Whole swing to effective (%) |",
             "|------|-----|-------|------|-------------|---------|" + "------|" * len(heads)
             + "--------------------------|------------------------------|"]
    written, whole = [], []
    for (cell, pin, label, edge), entry in found["outputs"].items():
        judge = entry["effective"][1]
        written.append(entry["written"] / judge - 1)
        whole.append(entry["whole"] / judge - 1)
        lines.append(f"| {short(cell)} | {pin} | {label} | {edge} | {femto(entry['whole'])} "
                     f"| {femto(entry['written'])} | " + " | ".join(femto(v) for v in entry["effective"])
                     + f" | {percent(written[-1])} | {percent(whole[-1])} |")
    lines += [
        "",
        f"Written lies from {percent(min(written))} to "
        f"{percent(max(written))} % from the effective capacitance in every state and edge, and the whole "
        f"swing from {percent(min(whole))} to {percent(max(whole))} %.",
    ]
    return lines


def report(found, path):
    """Markdown report of a study."""
    conditions, slews = found["conditions"], found["slews"]
    chosen, deck = found["chosen"], found["deck"]
    missed = misses(found["pins"])
    cells = ", ".join(found["cells"])
    lines = [
        "# Pin capacitance study",
        "",
        f"Generated by `plinth capstudy` in run {found['run']}. The figures below are that run's and no other's.",
        "",
        "## 1. Method",
        "",
        f"The study ran at {CORNER} on every input pin of {cells}, in each of its sensitising states, and on "
        f"every three-state output in each state that turns its driver off. Its judge is the effective "
        f"capacitance, the plain capacitor that gives a kit {DRIVER} driving the pin the same 50 % delay, from "
        f"the driver's input to the pin, as the real receiver does. Each case found it by bisection in one deck, "
        f"with every output of the receiver other than the pin itself loaded by {conditions.load} pF. The "
        f"driver's input slews were the smallest, the middle and the largest shipped slew of the driver's own "
        f"table ({', '.join(str(s) for s in slews)} ns). The capacitor that gives the same 20 to 80 % transition "
        f"at the pin was found beside it.",
        "",
        f"Each window's charge came from the capacitance deck itself, an ideal ramp of {conditions.slew} ns on "
        f"the pin with the same receiver load, at the conditions that the library's capacitances are written "
        f"at. A window's capacitance is its charge over the pin's swing within it. The windows are given in the "
        f"table below.",
        "",
        "| Window | Ends at |",
        "|--------|---------|",
    ] + [f"| {w['name']} | {w['text']} |" for w in WINDOWS] + [
        "",
        "## 2. Choice",
        "",
        f"A window is judged by the RMS of its relative error against the effective capacitance over every case "
        f"of an input, each pin, state, edge and driver slew, {len(found['effective'])} cases in all. The table "
        f"below gives that figure for each window, with the median of the absolute error and the worst error.",
        "",
    ] + window_rows(found) + [
        "",
        f"The window with the least RMS error is {chosen}. The output window is not chosen whatever its error, "
        f"because the output of a three-state enable pin holds its level and never crosses.",
        "",
    ]
    if deck == chosen:
        lines.append(f"The capacitance deck's own window reproduces the {chosen} window in every case, so the "
                     f"library is written with the window that this study chose.")
    else:
        reproduced = f"the {deck} window" if deck else "no window of the study"
        lines.append(f"The capacitance deck's own window reproduces {reproduced}, not the {chosen} window that "
                     f"this study chose.")
    lines += [
        "",
        "## 3. Cases",
        "",
        f"The effective capacitance of each case is given in the table below in fF, matched by delay and by "
        f"transition, at each driver slew.",
        "",
    ] + case_rows(found) + [
        "",
        f"Each window's capacitance at the conditions of the capacitance deck is given in the table below in fF.",
        "",
    ] + value_rows(found) + [
        "",
        "## 4. Against the kit",
        "",
        f"The table below compares each pin with the kit's {CORNER} file, in fF. Written is the capacitance that "
        f"the library holds, the mean of rise and fall over the pin's states with the deck's window. An input's "
        f"ranges are the least and greatest over those states, and a three-state output's hold its own rise or "
        f"fall capacitance at both ends. Effective is the mean over states and edges at "
        f"the middle driver slew of {slews[1]} ns. Whole swing is the charge over the whole swing at the same "
        f"conditions.",
        "",
    ] + kit_rows(found) + [
        "",
        "## 5. Three-state output",
        "",
    ] + output_rows(found) + [
        "",
        "## 6. Pins beyond the limit",
        "",
    ]
    if missed:
        lines.append(f"The pins below lie more than {LIMIT_PCT:g} % from their effective capacitance at the "
                     f"middle slew. The rows of signoff/pending come from the project's capacitance check, "
                     f"plinth pincap, which judges every state and edge at every corner.")
        lines.append("")
        lines += [f"- {cell}/{pin}: written {femto(entry['written'])} fF, effective {femto(entry['effective'])} fF"
                  for (cell, pin), entry in sorted(missed.items())]
    else:
        lines.append(f"No pin's written capacitance lies more than {LIMIT_PCT:g} % from its effective "
                     f"capacitance at the middle slew.")
    lines += [
        "",
        "## 7. Simulation",
        "",
        f"The run made {found['transients']} transients in {found['cpu']:.0f} s of CPU time.",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
