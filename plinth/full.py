# ----------------------------------------------------------------------
# full.py
# Full set: every cell, every corner of the set, signed off
# ----------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import config, kit
from .folders import BUILD, RUNS, SHEETS, corner_template, shown
from .liberty.reader import read_template
from .pending import replace_block
from .products.average import AverageError, average_set
from .generated import generate
from .products import inversion
from .products.compare import CompareError, compare_set, set_lines
from .products.inversion import InversionError
from .report import ReportError, datasheet_table
from .sheet import plan, sheet, write_corner, write_corner_models
from .studies.histogram import HistogramError, section
from .studies.pincheck import PinError, pincheck, worst_section
from .studies.recheck import RecheckError, lines as recheck_lines, recheck

SIGNOFF   = "signoff/sg13g2-full.toml"
FOLDER    = config.ROOT / "build" / "signoff" / "sg13g2-full"
GRID      = "signoff/sg13g2-full-grid.toml"          # the set's corners that the kit does not ship
GRID_FOLDER = config.ROOT / "build" / "signoff" / "sg13g2-full-grid"
REPORT    = config.ROOT / "reports" / "full.md"
PICTURES  = config.ROOT / "reports" / "full"
COMPARED  = BUILD / "compare-full"
AVERAGED  = BUILD / "average-full"
TREND     = config.ROOT / "reports" / "trend"
GENERATED_REPORT = config.ROOT / "reports" / "generated.md"
WORST     = 8          # arcs items listed in the report
PENDING   = config.ROOT / "signoff" / "pending"
LEFT      = ("# ---- signoff rows: cells of the full set left out where they missed", "sg13g2-full:liberty:",
             "# ---- signoff rows: where signoff's arcs check")
CHECKS    = ("arcs", "reference")
ITEM      = re.compile(r"^(sg13g2_\w+)/(\w+)/")
PERCENT   = re.compile(r"\(([-+]?\d+(?:\.\d+)?)%")


class FullError(Exception):
    pass


# ----------------------------------------------------------------------
# Signoff and its misses
# ----------------------------------------------------------------------

def run_signoff(configuration=SIGNOFF, folder=None):
    """signoff on the full set; its report, which must exist and hold every check."""
    done = subprocess.run(["signoff", "run", configuration], cwd=config.ROOT, capture_output=True, text=True)
    path = (folder or FOLDER) / "report.json"
    if not path.is_file():
        raise FullError(f"signoff left no report (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    report = json.loads(path.read_text())
    missing = [name for name in CHECKS if name not in report.get("checks", {})]
    if missing:
        raise FullError(f"signoff's report has no {', '.join(missing)} check")
    return report, done.stdout.strip().splitlines()[-1] if done.stdout.strip() else ""


def misses(report):
    """Failed arcs items that no pending row covers, by (cell, corner)."""
    found = {}
    for item in report["checks"]["arcs"].get("items", []):
        if item["status"] != "fail" or item.get("pending"):
            continue
        match = ITEM.match(item["name"])
        if not match:
            raise FullError(f"arcs item {item['name']!r} names no cell and corner")
        found.setdefault((match.group(1), match.group(2)), []).append(item)
    return found


def error_pct(item):
    match = PERCENT.search(item.get("text", ""))
    return float(match.group(1)) if match else None


def worst_items(report, count=WORST):
    """Delay and slew items of the arcs check with the largest error, worst first."""
    measured = [(abs(error_pct(item)), item) for item in report["checks"]["arcs"].get("items", [])
                if error_pct(item) is not None]
    measured.sort(key=lambda pair: -pair[0])
    return [item for _, item in measured[:count]]


# ----------------------------------------------------------------------
# Rewriting a corner without the cells that missed
# ----------------------------------------------------------------------

def rewrite(summary, leave, out=SHEETS):
    """Write each corner again from its stored points, without the cells left out there."""
    library = config.load()
    base = read_template(kit.shipped_liberty(library.template))
    cache = {library.template: base}
    plans, _ = plan(library, summary["cells"], base)
    for corner_name in sorted({corner for _, corner in leave}):
        corner = library.corner(corner_name)
        kept = {name: p for name, p in plans.items() if (name, corner_name) not in leave}
        points = {}
        for name in kept:
            path = Path(out) / corner_name / "points" / f"{name}.json"
            if not path.is_file():
                raise FullError(f"{path}: no stored points")
            points[(corner_name, name)] = json.loads(path.read_text())
        template = corner_template(library, corner, cache)
        path, written, left_out = write_corner(corner, template, kept, points, summary["run"], out,
                                               library.left_out)
        models, model_error = write_corner_models(corner, template, path, written, summary["run"])
        if model_error:
            raise FullError(f"{corner_name}: Verilog models: {model_error}")
        entry = summary["corners"][corner_name]
        entry["written"], entry["left_out"] = written, left_out
        entry["verilog"] = [str(m.relative_to(config.ROOT)) for m in models]
        for (name, where), reason in leave.items():
            if where == corner_name:
                entry["left_out"][name] = reason
    (Path(out) / "run.json").write_text(json.dumps(summary, indent=1) + "\n")


def reason(items):
    worst = max(items, key=lambda item: abs(error_pct(item) or 0))
    return f"signoff's arcs check missed {len(items)} items, worst {worst['name']}: {worst['text']}"


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def full(workers=None):
    started = time.monotonic()
    library = config.load()
    optional = set(library.set("full")["cells"]) - set(library.set("ci")["cells"])
    summary, failed = sheet("full", None, workers)
    if failed:
        raise FullError("characterisation, models, mapping or plots failed; see the run summary")

    report, verdict = run_signoff()

    # only the cells outside the CI set may leave a library; a CI cell's miss stands and fails
    leave = {key: reason(items) for key, items in misses(report).items() if key[0] in optional}
    rows = [f"sg13g2-full:liberty:{cell}/{corner}/present   not met: {why}"
            for (cell, corner), why in sorted(leave.items())]
    note = f"# Rows written by plinth sheet --set full, run {summary['run']}. Rerun it to change them."
    replace_block(PENDING, *LEFT, rows, note)
    if leave:
        rewrite(summary, leave)
        report, verdict = run_signoff()
    # the items that stand under 'tool:' rows, judged again by this project's own decks
    try:
        rechecked = recheck(FOLDER / "report.json", summary["run"] + "-recheck",
                            RUNS / (summary["run"] + "-recheck"), workers)
    except RecheckError as error:
        raise FullError(f"recheck: {error}")

    # the corners the kit does not ship, and their items signoff cannot serve
    grid_report, grid_verdict = run_signoff(GRID, GRID_FOLDER)
    try:
        grid_rechecked = recheck(GRID_FOLDER / "report.json", summary["run"] + "-grid-recheck",
                                 RUNS / (summary["run"] + "-grid-recheck"), workers)
    except RecheckError as error:
        raise FullError(f"recheck of the grid corners: {error}")

    # every written cell's pins against their effective capacitance (design review, G11)
    try:
        pincap = pincheck("full", workers, write=True, command="plinth sheet --set full")
    except PinError as error:
        raise FullError(f"capacitance check: {error}")

    # the pairs and the voltage trend of the set, the trend's files kept in the reports
    try:
        compared = compare_set(library, "full", SHEETS, COMPARED)
    except CompareError as error:
        raise FullError(f"comparison: {error}")
    keep_trend(compared)
    try:
        averaged = average_set(library, "full", SHEETS, AVERAGED)
    except AverageError as error:
        raise FullError(f"averages: {error}")

    # the inversion sweep, then every generated corner beside its direct run (specification, section 5)
    try:
        swept = inversion.sweep("full", workers)
    except InversionError as error:
        raise FullError(f"inversion sweep: {error}")
    generated, generation_failed = generate("full", command="plinth sheet --set full")
    write_generated(generated, swept, summary)
    summary["wall_s_with_signoff"] = time.monotonic() - started
    return dict(summary=summary, report=report, verdict=verdict, leave=leave, kept=misses(report),
                rechecked=rechecked, pincap=pincap, compared=compared, averaged=averaged, generated=generated,
                generation_failed=generation_failed, grid_verdict=grid_verdict, grid_kept=misses(grid_report),
                grid_rechecked=grid_rechecked)


# ----------------------------------------------------------------------
# Generated corners
# ----------------------------------------------------------------------

SHARE_CLASSES = [("combinational positive", "delay"), ("combinational positive", "transition"),
                 ("combinational negative", "delay"), ("combinational negative", "transition"),
                 ("combinational non-unate", "delay"), ("combinational non-unate", "transition"),
                 ("three-state enable", "delay"), ("three-state enable", "transition"),
                 ("three-state disable", "delay"), ("three-state disable", "transition"),
                 ("pin capacitance", "capacitance")]
COLUMNS = ["comb. pos. delay", "comb. pos. transition", "comb. neg. delay", "comb. neg. transition",
           "non-unate delay", "non-unate transition", "enable delay", "enable transition", "disable delay",
           "disable transition", "capacitance"]


def generated_lines(records, swept, summary):
    """Worst error per arc class and generated corner, the CPU ratio and the inversion sweeps."""
    run = next((r["run"] for r in records.values() if "run" in r), "not run")
    lines = [f"Generation run {run} of sheet run {summary['run']} wrote each corner below from its neighbours "
             "and set it beside the corner's direct characterisation of the same sheet run at every grid point, "
             "none of which the generation used. The table below gives the worst error of each arc class as its "
             "share of the bound of 5 % or 2 ps, whichever is larger (5 % for a pin capacitance), so 1.00 is "
             "the bound. An empty cell means the class has no entry in the written library.", "",
             "| Corner | Method | " + " | ".join(COLUMNS) + " | Check | Generation CPU over direct CPU |",
             "|--------|--------|" + "|".join("-" * (len(c) + 2) for c in COLUMNS) + "|-------|------|"]
    worst_rows, notes = [], []
    for corner, record in records.items():
        if record.get("error") or record.get("check") is None or record["check"].get("error"):
            why = record.get("error") or ("no check record" if record.get("check") is None
                                          else record["check"]["error"])
            lines.append(f"| {corner} | | " + " | ".join("" for _ in COLUMNS) + f" | FAILED, {why} | |")
            continue
        found = {(row["class"], row["kind"]): row for row in record["check"]["rows"]}
        shares = []
        for key in SHARE_CLASSES:
            top = found.get(key, {}).get("worst")
            shares.append("" if top is None else f"{top['share']:.2f}")
        cpu = record.get("direct_cpu_s")
        ratio = f"{record['cpu_s'] / cpu:.5f}" if cpu else "no direct CPU"
        verdict = "passed" if record["check"]["passed"] else "FAILED"
        lines.append(f"| {corner} | {record['method']} | " + " | ".join(shares) + f" | {verdict} | {ratio} |")
        found_rows = [row for row in record["check"]["rows"] if row["worst"]]
        if not found_rows:
            worst_rows.append(f"| {corner} | no entry was checked, which fails the check | | | |")
            continue
        top = max(found_rows, key=lambda row: row["worst"]["share"])
        pct = "" if top["worst"]["error_pct"] is None else f"{top['worst']['error_pct']:+.2f}"
        worst_rows.append(f"| {corner} | {top['worst']['where']} | {pct} | "
                          + ("" if top["kind"] == "capacitance" else f"{top['worst']['difference_ps']:+.3f}")
                          + f" | {top['worst']['share']:.2f} |")
        for item in record["check"]["listed"]:
            if item["worst"]:
                notes.append(f"At {corner}, {item['cell']} {item['arc']} is left out by the committed verdict, "
                             f"and generated it lies {item['worst']['difference_ps']:+.3f} ps from the direct run, "
                             f"{item['worst']['share']:.2f} of the bound.")
        for flag in record.get("flags", []):
            notes.append(f"At {corner}: {flag}.")
    lines += ["", "The worst entry of each corner is given in the table below.", "",
              "| Corner | Entry | Error (%) | Difference (ps) | Share of bound |",
              "|--------|-------|-----------|-----------------|----------------|", *worst_rows]
    if notes:
        lines += ["", *notes]
    lines += ["", "Generation CPU is the Python process time of writing the corner's library, and direct CPU the "
              "ngspice CPU of characterising the same cells at the corner in the sheet run. The check's "
              "unscreened copy is not counted."]
    for models, record in swept.items():
        lines += ["", f"Inversion sweep run {record['run']} on {models} made {record['transients']} transients in "
                  f"{record['cpu_s']:.0f} CPU seconds. {inversion.check_sentence(record['check'])} Each generated "
                  "corner's report in build/generated carries its plot and the voltage of each arc's flip."]
    return lines


def write_generated(records, swept, summary, path=GENERATED_REPORT, command="plinth sheet --set full"):
    lines = ["# Generated corners", "",
             f"Generated by `{command}` for sheet run {summary['run']}. The figures below come from that run and "
             "from the generation and inversion runs named with them.", "", "## 1. Worst error per arc class", "",
             *generated_lines(records, swept, summary)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def keep_trend(compared, folder=TREND):
    """The trend's report, tables and plots, copied where they are committed."""
    series = compared.get("trend")
    if series is None:
        raise FullError("the full set names no voltage trend")
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(series["folder"], folder)
    folder = Path(folder).resolve()
    series["kept"] = str(folder.relative_to(config.ROOT) if folder.is_relative_to(config.ROOT) else folder)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def compare_lines(compared):
    try:
        lines = set_lines(compared)
    except CompareError as error:
        raise FullError(f"comparison: {error}")
    kept = compared["trend"].get("kept")
    if kept:
        lines.append(f"Its report, tables and plots are kept in {kept} (Voltage trend of typ at 25 C).")
    return lines


def pincap_section(number, record):
    """The capacitance check of every written cell at every corner."""
    try:
        return [f"## {number}. Pin capacitance", "",
                "signoff does not compare pin capacitance, which the configuration declares as taken over the "
                "first half of each edge, so the project's capacitance check judges it. It ran on every written "
                "cell at every corner with the rules of the CI run.", "", *worst_section(record)]
    except PinError as error:
        raise FullError(f"capacitance check: {error}")


def write_report(result, path=REPORT, pictures=PICTURES):
    summary, report = result["summary"], result["report"]
    run = summary["run"]
    corners = list(summary["corners"])
    shipped = [c for c in corners if summary["corners"][c]["shipped"]]
    others = [c for c in corners if c not in shipped]
    transients = sum(c["transients"] for c in summary["corners"].values())
    cpu = sum(c["cpu_s"] for c in summary["corners"].values())
    figures = report.get("figures", {})
    lines = [
        "# Full set",
        "",
        f"Generated by `plinth sheet --set full` in run {run}. The figures below are that run's and no other's.",
        "",
        "## 1. Run",
        "",
        f"The run characterised {len(summary['cells'])} cells at {len(corners)} corners on the committed grids "
        f"with {summary['workers']} workers, and signoff judged the written libraries of the {len(shipped)} "
        f"shipped corners with {SIGNOFF}. "
        + (f"The corners {', '.join(others)} are not shipped by the kit, so {GRID} judges them without "
           "signoff's reference check, which has no kit table to judge them by. " if others else "")
        + f"It made {transients} transients in {cpu:.0f} CPU seconds, {cpu / transients:.3f} s per "
        f"transient. Characterisation took {summary['wall_s'] / 60:.1f} minutes of wall time, and the whole "
        f"run with signoff {summary['wall_s_with_signoff'] / 60:.1f} minutes. Signoff's last line was "
        f"`{result['verdict']}`."
        + (f" On the unshipped corners it was `{result['grid_verdict']}`. `plinth recheck` simulated its "
           f"{len(result['grid_rechecked'])} failed items on a three-state output again, and "
           f"{sum(1 for e in result['grid_rechecked'] if not e['ok'])} of them missed."
           if result.get("grid_verdict") else ""),
        "",
        "## 2. Corners",
        "",
        "The table below gives each corner's kit median error, its transients and the cells written.",
        "",
        "| Corner | Kit median error (%) | Transients | CPU per transient (s) | Cells written |",
        "|--------|----------------------|------------|-----------------------|---------------|",
    ]
    for corner, entry in summary["corners"].items():
        key = f"kit_median_error_{corner}_plain_pct"
        median = f"{figures[key]:.2f}" if key in figures else ("not judged" if entry["shipped"] else "not shipped")
        per = entry["cpu_s"] / entry["transients"] if entry["transients"] else 0
        lines.append(f"| {corner} | {median} | {entry['transients']} | {per:.3f} | {len(entry['written'])} |")

    lines += ["", "## 3. Cells left out", ""]
    left = [(corner, item, why) for corner, entry in summary["corners"].items()
            for item, why in entry["left_out"].items()]
    if left:
        lines += ["The cells and arcs below are not in the written library of their corner.", "",
                  "| Corner | Left out | Reason |", "|--------|----------|--------|"]
        lines += [f"| {corner} | {item} | {why} |" for corner, item, why in left]
    else:
        lines.append("Every cell of the set is in the written library of every corner.")

    lines += ["", "## 4. Worst arcs items", "",
              f"The {WORST} delay and slew items of signoff's arcs check with the largest error against ngspice "
              "are given in the table below, with their state.", "",
              "| Item | Error (%) | Status | Signoff's text |", "|------|-----------|--------|----------------|"]
    for item in worst_items(report):
        status = "pending" if item.get("pending") else item["status"]
        lines.append(f"| {item['name']} | {error_pct(item):+.1f} | {status} | {item['text']} |")
    kept = result["kept"]
    if kept:
        lines += ["", "The items below fail with no pending row, on cells that stay in every library.", ""]
        lines += [f"- {cell} at {corner}: {reason(items)}" for (cell, corner), items in sorted(kept.items())]

    rechecked = result["rechecked"]
    missed = [entry for entry in rechecked if not entry["ok"]]
    lines += ["", "## 5. Items signoff cannot serve", "",
              f"signoff loads a three-state output with the whole index value. `plinth recheck` simulated the "
              f"{len(rechecked)} failed items on such an output again with this project's decks, each on the load "
              f"the table means. {len(missed)} of them missed. Its lines follow.", "", "```"]
    lines += recheck_lines(rechecked) + ["```"]

    lines += ["", *pincap_section(6, result["pincap"])]

    lines += ["", "## 7. Comparison between corners", "", *compare_lines(result["compared"])]
    averaged = result.get("averaged") or {}
    lines += ["", f"The averages of {', '.join(averaged) or 'no table'} over the ranges of the library "
              f"description's [average] table were written for every corner of the set into "
              f"{', '.join(shown(path) for path in averaged.values()) or 'no file'}."]

    lines += ["", "## 8. Datasheet set", ""]
    try:
        lines += datasheet_table(summary)
    except ReportError as error:
        raise FullError(f"datasheet set: {error}")

    liberties = {c: config.ROOT / summary["corners"][c]["liberty"] for c in corners
                 if summary["corners"][c]["liberty"] and summary["corners"][c]["shipped"]}
    try:
        lines += ["", *section(9, [c for c in corners if c in liberties], FOLDER, liberties, pictures, figures)]
    except HistogramError as error:
        raise FullError(f"histograms: {error}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
