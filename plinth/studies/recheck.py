# ----------------------------------------------------------------------
# recheck.py
# Signoff items it cannot serve, judged again here
# ----------------------------------------------------------------------

import json
import tomllib
import re
from dataclasses import replace
from pathlib import Path

from .. import config, kit
from ..characterise.jobs import cell_points, input_edge, pin_jobs
from ..characterise.plan import DISABLE, ENABLE, plan_cell
from ..characterise.refine import Bound
from ..liberty.reader import read_template
from ..run import run_jobs
from ..folders import liberty_path

QUANTITIES = {"delay": "cell_{edge}", "slew": "{edge}_transition"}

ITEM  = re.compile(r"^(?P<cell>sg13g2_\w+)/(?P<corner>\w+)/(?P<kind>delay|slew)/(?P<arc>[\w~]+-[\w~]+)/"
                   r"(?P<edge>rise|fall)(?:/\w+)?$")
# An item that signoff simulated with another input edge than the library's
# is not understood, because this project's decks drive the library's edge.
TEXT  = re.compile(r"the table gives (?P<table>[-\d.]+) ps at slew (?P<slew>[\d.]+) ps \(models\.waveform\), "
                   r"load (?P<load>[\d.]+) fF.*?; ngspice (?P<ngspice>[-\d.]+) ps")


class RecheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Items
# ----------------------------------------------------------------------

def three_state_outputs(template, cell):
    return {p.name for p in template.cell(cell).outputs() if p.three_state}


def load_items(path, template):
    """Failed arcs items on a three-state output's load."""
    path = Path(path)
    if not path.is_file():
        raise RecheckError(f"{path}: no signoff report")
    try:
        items = json.loads(path.read_text())["checks"]["arcs"]["items"]
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise RecheckError(f"{path}: no arcs items ({error!r})")
    loaded = []
    for item in items:
        if item.get("status") != "fail":
            continue
        # the configurations declare the capacitance with differs, so signoff compares none
        if "/capacitance/" in item["name"]:
            raise RecheckError(f"{item['name']}: signoff failed a capacitance item, which the configuration "
                               f"declares as not compared; the capacitance check is plinth pincap")
        match = ITEM.match(item["name"])
        if match and match["arc"].split("-")[1].split("~")[0] in three_state_outputs(template, match["cell"]):
            loaded.append(load_item(item, match))
    return loaded


def load_item(item, match):
    text = TEXT.search(item["text"])
    if not text:
        raise RecheckError(f"{item['name']}: text not understood: {item['text']!r}")
    related, output = match["arc"].split("~")[0].split("-")
    return dict(name=item["name"], cell=match["cell"], corner=match["corner"], kind=match["kind"],
                related=related, output=output, edge=match["edge"], slew=float(text["slew"]) * 1e-3,
                load=float(text["load"]) * 1e-3, table=float(text["table"]) * 1e-3,
                ngspice=float(text["ngspice"]) * 1e-3)


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def judge_load(item, own, external, whole, enable=False):
    """Our deck at the table's own external load against the table, and at the whole
    index value against signoff's figure; both within the unseen-point bound.

    signoff's bench drives an enabled output, turns it off, pulls it to the
    other rail for 1.5 ns and lets go about 1 ns before the enable ramp, while
    this project starts an enable from a bus held for any time. The second
    figure of an enable item therefore stands beside signoff's unjudged.
    """
    table_share = whole.share(item["table"], own[external])
    tool_share = whole.share(item["ngspice"], own[item["load"]])
    return dict(item, external=external, own_external=own[external], own_whole=own[item["load"]],
                table_share=table_share, tool_share=tool_share, tool_judged=not enable,
                ok=table_share <= 1 and (enable or tool_share <= 1))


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
        ports, _ = kit.subckt(item["cell"])
        for pin_plan in plan.pins:
            pin_plan.slews, pin_plan.loads = (item["slew"],), tuple(sorted((external, item["load"])))
            jobs += [replace(job, name=f"item-{number}/{job.name}")
                     for job in pin_jobs(item["cell"], ports, pin_plan, corner, input_edge(template), run)]
        owners.append((item, plan, corner, external, any(p.kind == ENABLE for p in plan.pins)))
    results = run_jobs(jobs, folder, workers=workers)

    found = []
    for number, (item, plan, corner, external, enable) in enumerate(owners):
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
        found.append(judge_load(item, values, external, Bound(5.0, 2.0), enable))
    return found


def own_capacitance(liberty, cell, pin, edge):
    """A three-state output's written capacitance (pF) for one edge."""
    from liberty.parser import parse_liberty
    if not Path(liberty).is_file():
        raise RecheckError(f"{liberty}: no written library")
    group = parse_liberty(Path(liberty).read_text()).get_group("cell", cell).get_group("pin", pin)
    return float(group[f"{edge}_capacitance"])


def configured_liberties(report_path):
    """Corner -> Liberty file of the signoff configuration that wrote a report, named by its folder."""
    path = config.ROOT / "signoff" / f"{Path(report_path).parent.name}.toml"
    if not path.is_file():
        raise RecheckError(f"{report_path}: no signoff configuration {path.name} names its libraries")
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise RecheckError(f"{path}: {error}")
    return {entry["name"]: config.ROOT / entry["lib"][0] for entry in corners if entry.get("lib")}


def recheck(report_path, run, folder, workers=None):
    library = config.load()
    template = read_template(kit.shipped_liberty(library.template))
    loads = load_items(report_path, template)
    liberties = configured_liberties(report_path)
    return simulate_loads(loads, library, template, run, folder / "loads", workers, liberties) if loads else []


def lines(found):
    text = []
    for entry in found:
        state = "ok  " if entry["ok"] else "MISS"
        text.append(f"{state} {entry['name']}: table {entry['table'] * 1e3:.2f} ps, this deck "
                    f"{entry['own_external'] * 1e3:.2f} ps at {entry['external'] * 1e3:.3f} fF external "
                    f"(share {entry['table_share']:.2f}); signoff {entry['ngspice'] * 1e3:.2f} ps, this deck "
                    f"{entry['own_whole'] * 1e3:.2f} ps at {entry['load'] * 1e3:.3f} fF "
                    f"(share {entry['tool_share']:.2f}"
                    + ("" if entry.get("tool_judged", True) else ", not judged: signoff's enable history")
                    + ")")
    return text
