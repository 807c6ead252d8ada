# ----------------------------------------------------------------------
# recheck.py
# Signoff items it cannot serve, judged again here
# ----------------------------------------------------------------------

import json
import re
import statistics
from dataclasses import replace
from pathlib import Path

from .. import config, kit
from ..characterise.effective import EffectiveError, effective_cases, effective_job, effective_values
from ..characterise.jobs import cell_points, pin_jobs, thresholds
from ..characterise.plan import DISABLE, plan_cell
from ..characterise.refine import Bound
from ..liberty.reader import read_template
from ..run import run_jobs
from ..sheet import liberty_path

CAPACITANCE_PCT = 5.0      # written against effective capacitance (architecture, section 6)
MIDDLE_SLEW     = 0.3294   # ns, the middle driver slew of the capacitance study
QUANTITIES      = {"delay": "cell_{edge}", "slew": "{edge}_transition"}

ITEM  = re.compile(r"^(?P<cell>sg13g2_\w+)/(?P<corner>\w+)/(?P<kind>delay|slew)/(?P<arc>[\w~]+-[\w~]+)/"
                   r"(?P<edge>rise|fall)(?:/\w+)?$")
TEXT  = re.compile(r"the table gives (?P<table>[-\d.]+) ps at slew (?P<slew>[\d.]+) ps \(a straight ramp\), "
                   r"load (?P<load>[\d.]+) fF.*?; ngspice (?P<ngspice>[-\d.]+) ps")
CAP_ITEM = re.compile(r"^(?P<cell>sg13g2_\w+)/(?P<corner>\w+)/capacitance/(?P<pin>\w+)$")
CAP_TEXT = re.compile(r"^(?:(?P<edge>rise|fall)_)?capacitance is (?P<written>[\d.]+) fF")


class RecheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Items
# ----------------------------------------------------------------------

def three_state_outputs(template, cell):
    return {p.name for p in template.cell(cell).outputs() if p.three_state}


def load_items(path, template):
    """Failed arcs items on a three-state output's load, and failed capacitance items."""
    path = Path(path)
    if not path.is_file():
        raise RecheckError(f"{path}: no signoff report")
    try:
        items = json.loads(path.read_text())["checks"]["arcs"]["items"]
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise RecheckError(f"{path}: no arcs items ({error!r})")
    loaded, capacitance = [], []
    for item in items:
        if item.get("status") != "fail":
            continue
        if "/capacitance/" in item["name"]:
            capacitance.append(capacitance_item(item))
            continue
        match = ITEM.match(item["name"])
        if match and match["arc"].split("-")[1].split("~")[0] in three_state_outputs(template, match["cell"]):
            loaded.append(load_item(item, match))
    return loaded, capacitance


def load_item(item, match):
    text = TEXT.search(item["text"])
    if not text:
        raise RecheckError(f"{item['name']}: text not understood: {item['text']!r}")
    related, output = match["arc"].split("~")[0].split("-")
    return dict(name=item["name"], cell=match["cell"], corner=match["corner"], kind=match["kind"],
                related=related, output=output, edge=match["edge"], slew=float(text["slew"]) * 1e-3,
                load=float(text["load"]) * 1e-3, table=float(text["table"]) * 1e-3,
                ngspice=float(text["ngspice"]) * 1e-3)


def capacitance_item(item):
    match, text = CAP_ITEM.match(item["name"]), CAP_TEXT.match(item.get("text", ""))
    if not match or not text:
        raise RecheckError(f"{item['name']}: capacitance item not understood: {item.get('text')!r}")
    return dict(name=item["name"], cell=match["cell"], corner=match["corner"], pin=match["pin"],
                edge=text["edge"], written=float(text["written"]) * 1e-3)


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def judge_load(item, own, external, whole):
    """Our deck at the table's own external load against the table, and at the whole
    index value against signoff's figure; both within the unseen-point bound."""
    table_share = whole.share(item["table"], own[external])
    tool_share = whole.share(item["ngspice"], own[item["load"]])
    return dict(item, external=external, own_external=own[external], own_whole=own[item["load"]],
                table_share=table_share, tool_share=tool_share, ok=table_share <= 1 and tool_share <= 1)


def judge_capacitance(item, effective):
    if item["edge"]:
        value = effective[item["edge"]]
    else:
        value = statistics.fmean(effective.values())
    off = 100 * (item["written"] / value - 1)
    return dict(item, effective=value, off_pct=off, ok=abs(off) <= CAPACITANCE_PCT)


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def simulate_loads(items, library, template, run, folder, workers, liberties=None):
    """Worst state's value (ns) of every load item, at its external load and at the whole index value."""
    jobs, owners = [], []
    for number, item in enumerate(items):
        corner = library.corner(item["corner"])
        liberty = (liberties or {}).get(corner.name, liberty_path(corner))
        own = own_capacitance(liberty, item["cell"], item["output"], item["edge"])
        external = round(item["load"] - own, 9)
        if external <= 0:
            raise RecheckError(f"{item['name']}: index value {item['load']} pF holds no external load")
        plan = plan_cell(template.cell(item["cell"]), library.grids)
        plan.pins = [p for p in plan.pins if p.related == item["related"] and p.output == item["output"]
                     and p.kind != DISABLE]
        if not plan.pins:
            raise RecheckError(f"{item['name']}: no arc from {item['related']}")
        ports, devices = kit.subckt(item["cell"])
        for pin_plan in plan.pins:
            pin_plan.slews, pin_plan.loads = (item["slew"],), tuple(sorted((external, item["load"])))
            jobs += [replace(job, name=f"item-{number}/{job.name}")
                     for job in pin_jobs(item["cell"], ports, devices, pin_plan, corner, thresholds(template), run)]
        owners.append((item, plan, corner, external))
    results = run_jobs(jobs, folder, workers=workers)

    found = []
    for number, (item, plan, corner, external) in enumerate(owners):
        tag = f"item-{number}/"
        mine = [replace(r, name=r.name[len(tag):]) for r in results if r.name.startswith(tag)]
        points = cell_points(plan, corner, mine, run)
        if points["failed"]:
            raise RecheckError(f"{item['name']}: {json.dumps(points['failed'])[:300]}")
        quantity = QUANTITIES[item["kind"]].format(edge=item["edge"])
        values = {}
        for pin in points["pins"]:
            for state in pin["states"]:
                if quantity in state["tables"]:
                    for position, load in enumerate(pin["loads"]):
                        value = state["tables"][quantity][0][position]
                        values[load] = max(values.get(load, value), value)
        found.append(judge_load(item, values, external, Bound(5.0, 2.0)))
    return found


def own_capacitance(liberty, cell, pin, edge):
    """A three-state output's written capacitance (pF) for one edge."""
    from liberty.parser import parse_liberty
    if not Path(liberty).is_file():
        raise RecheckError(f"{liberty}: no written library")
    group = parse_liberty(Path(liberty).read_text()).get_group("cell", cell).get_group("pin", pin)
    return float(group[f"{edge}_capacitance"])


def simulate_capacitance(items, library, template, run, folder, workers):
    """Effective capacitance (pF) of every capacitance item's pin at its corner, by edge."""
    jobs, cases = [], {}
    for item in items:
        corner = library.corner(item["corner"])
        plan = plan_cell(template.cell(item["cell"]), library.grids)
        ports, _ = kit.subckt(item["cell"])
        for case in effective_cases(plan, (MIDDLE_SLEW,)):
            if case["pin"] != item["pin"]:
                continue
            job = effective_job(item["cell"], ports, plan, case, corner, thresholds(template),
                                library.capacitance.load, run)
            jobs.append(job)
            cases[job.name] = (item["name"], case)
    results = {r.name: r for r in run_jobs(jobs, folder, workers=workers)}

    measured = {}
    for name, (item_name, case) in cases.items():
        try:
            values = effective_values(results[name], case)
        except EffectiveError as error:
            raise RecheckError(f"{item_name}: {error}")
        for edge in ("rise", "fall"):
            measured.setdefault(item_name, {}).setdefault(edge, []).append(values[f"capacitance_delay_{edge}"])
    found = []
    for item in items:
        if item["name"] not in measured:
            raise RecheckError(f"{item['name']}: no sensitising state of {item['pin']}")
        effective = {edge: statistics.fmean(values) for edge, values in measured[item["name"]].items()}
        found.append(judge_capacitance(item, effective))
    return found


def recheck(report_path, run, folder, workers=None):
    library = config.load()
    template = read_template(kit.shipped_liberty(library.template))
    loads, capacitances = load_items(report_path, template)
    found = simulate_loads(loads, library, template, run, folder / "loads", workers) if loads else []
    found += simulate_capacitance(capacitances, library, template, run, folder / "capacitance",
                                  workers) if capacitances else []
    return found


def lines(found):
    text = []
    for entry in found:
        state = "ok  " if entry["ok"] else "MISS"
        if "effective" in entry:
            text.append(f"{state} {entry['name']}: written {entry['written'] * 1e3:.3f} fF, effective "
                        f"{entry['effective'] * 1e3:.3f} fF ({entry['off_pct']:+.1f} %, limit {CAPACITANCE_PCT} %)")
        else:
            text.append(f"{state} {entry['name']}: table {entry['table'] * 1e3:.2f} ps, this deck "
                        f"{entry['own_external'] * 1e3:.2f} ps at {entry['external'] * 1e3:.3f} fF external "
                        f"(share {entry['table_share']:.2f}); signoff {entry['ngspice'] * 1e3:.2f} ps, this deck "
                        f"{entry['own_whole'] * 1e3:.2f} ps at {entry['load'] * 1e3:.3f} fF "
                        f"(share {entry['tool_share']:.2f})")
    return text
