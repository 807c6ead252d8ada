# ----------------------------------------------------------------------
# pincheck.py
# Every pin's capacitance against its effective capacitance
# ----------------------------------------------------------------------

import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import config, kit
from ..characterise.effective import (DRIVER, WINDOW, EffectiveError, effective_cases, effective_job,
                                     effective_values)
from ..characterise.jobs import thresholds
from ..characterise.plan import DISABLE, plan_cell
from ..datasheet.verilog import VerilogError, written_tables
from ..liberty.lookup import TableLookupError, bilinear
from ..liberty.reader import parse_file, read_template, text
from ..pending import PendingError, read, replace_block
from ..run import run_jobs
from ..folders import RUNS, SHEETS, corner_template, liberty_path, run_name
from .capstudy import driver_slews, short

LIMIT_PCT = 5.0            # listed in signoff/pending past this
FACTOR    = 1.35           # fails past this, either way
ORDER_PCT = 5.0            # effective rise and fall this far apart keep their order
EDGES     = ("rise", "fall")
MEAN      = "mean"         # state of a written value, set beside the mean over states

PENDING   = config.ROOT / "signoff" / "pending"
KEY       = "plinth:pincap:"
ROW_CORNER = re.compile(r" at ([a-z]+_\d+p\d+V_m?\d+C)\b")
TITLE     = "# ---- pin capacitance against effective capacitance (architecture, section 6)"
AFTER     = "# ---- products"
COMMENT   = re.compile(r"^plinth-sheets, run (\S+)$")


class PinError(Exception):
    pass


# ----------------------------------------------------------------------
# One value beside its effective capacitance
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    corner:    str
    cell:      str
    pin:       str
    state:     str        # the deck's state, or MEAN for the written value
    edge:      str
    value:     float      # pF
    effective: float      # pF

    @property
    def ratio(self):
        return self.value / self.effective

    @property
    def error(self):
        return self.ratio - 1

    @property
    def key(self):
        return f"{self.cell}/{self.pin}"

    def sort_key(self):
        return (self.cell, self.pin, self.corner, self.state, self.edge)

    def listed(self):
        return abs(self.error) * 100 > LIMIT_PCT

    def failed(self):
        return self.ratio > FACTOR or self.ratio < 1 / FACTOR

    def describe(self):
        what = (f"written {self.edge}_capacitance" if self.state == MEAN
                else f"deck's {self.edge} capacitance in state {self.state}")
        judge = "mean effective capacitance of its states" if self.state == MEAN else "effective capacitance"
        return (f"the {what}, {self.value * 1e3:.3f} fF, lies {self.error * 100:+.1f} % from its {judge} "
                f"{self.effective * 1e3:.3f} fF at {self.corner}")

    def record(self):
        return dict(corner=self.corner, cell=self.cell, pin=self.pin, state=self.state, edge=self.edge,
                    value_ff=self.value * 1e3, effective_ff=self.effective * 1e3, error_pct=self.error * 100)


def worst(comparisons):
    """The comparison of largest error; a tie goes to the first in a fixed order."""
    if not comparisons:
        raise PinError("no comparison to pick the worst of")
    return max(sorted(comparisons, key=Comparison.sort_key), key=lambda c: abs(c.error))


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise PinError(f"{where}: {value!r} is not a positive capacitance")
    return float(value)


# ----------------------------------------------------------------------
# Written values and the deck's values of one corner
# ----------------------------------------------------------------------

def written_capacitances(path):
    """Sheet run and each cell's pins' rise and fall capacitance (pF) of a written Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{path}: no written library")
    library = parse_file(path, PinError)
    comment = library.get("comment")
    match = COMMENT.match(text(comment)) if comment is not None else None
    if not match:
        raise PinError(f"{path}: the library's comment names no sheet run")
    cells = {}
    for group in library.get_groups("cell"):
        pins = {}
        for pin in group.get_groups("pin"):
            values = {edge: pin.get(f"{edge}_capacitance") for edge in EDGES}
            if None in values.values():
                continue
            where = f"{path.name} {text(group.args[0])}/{text(pin.args[0])}"
            try:
                pins[text(pin.args[0])] = {edge: positive(float(text(value)), f"{where} {edge}_capacitance")
                                           for edge, value in values.items()}
            except ValueError:
                raise PinError(f"{where}: capacitance is not a number")
        cells[text(group.args[0])] = pins
    if not cells:
        raise PinError(f"{path}: no cell")
    return match.group(1), cells


def deck_values(path, run, pins):
    """Rise and fall capacitance (pF) of each pin and state in a cell's points file."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{path}: no points file")
    try:
        points = json.loads(path.read_text())
        if points.get("run") != run:
            raise PinError(f"{path}: points of run {points.get('run')}, not of the library's run {run}")
        found = {}
        for pin in pins:
            entry = points["capacitance"].get(pin)
            if entry is None:
                raise PinError(f"{path}: no capacitance of {pin}")
            found[pin] = {}
            for case in entry["cases"]:
                found[pin][case["label"]] = {edge: positive(case[edge], f"{path.name} {pin} {case['label']} {edge}")
                                             for edge in EDGES}
            if not found[pin] or len(found[pin]) != len(entry["cases"]):
                raise PinError(f"{path}: {len(entry['cases'])} states of {pin} under {len(found[pin])} names")
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise PinError(f"{path}: garbled points ({type(error).__name__}: {error})")
    return found


@dataclass
class Target:
    """One cell at one corner: its plan, written values, deck values and cases."""
    corner:  object
    cell:    str
    plan:    object
    ports:   list
    shares:  tuple
    written: dict         # pin -> edge -> pF
    deck:    dict         # pin -> state -> edge -> pF
    cases:   list
    window:  float = WINDOW   # s, after each ramp of its effective decks


# The receiver's outputs must settle within 2 % of the rail before each
# edge. An RC edge gets there 2.3 transitions past its midpoint, and the
# slowest cells at slow_1p08V_125C were still 3 to 5 % short after the
# fixed window, so a slow cell's window follows its own written tables.
SETTLE = 4                 # transitions after the delay

def settle_window(arcs, conditions, where):
    """Window (s) after each ramp: the fixed one, or the cell's slowest delay and SETTLE transitions."""
    longest = 0.0
    for (related, output, kind, when), tables in arcs.items():
        if kind == DISABLE:
            continue
        for edge in EDGES:
            delay, transition = tables.get(f"cell_{edge}"), tables.get(f"{edge}_transition")
            if delay is None or transition is None:
                raise PinError(f"{where}: {related} to {output} {kind} has no cell_{edge} or {edge}_transition")
            try:
                found = [bilinear(*table, conditions.slew, conditions.load).value for table in (delay, transition)]
            except TableLookupError as error:
                raise PinError(f"{where}: {error}")
            longest = max(longest, found[0] + SETTLE * found[1])
    return max(WINDOW, longest * 1e-9)


def gather(library, corners, out=SHEETS):
    """Targets of every written cell at every corner, and each corner's sheet run and slew."""
    base = read_template(kit.shipped_liberty(library.template))
    cache = {library.template: base}
    targets, runs = [], {}
    for corner in corners:
        template = corner_template(library, corner, cache)
        slew = driver_slews(template)[1]
        sheet_run, written = written_capacitances(liberty_path(corner, out))
        try:
            tables = written_tables(liberty_path(corner, out))
        except VerilogError as error:
            raise PinError(str(error))
        runs[corner.name] = dict(sheet_run=sheet_run, slew=slew, liberty=str(liberty_path(corner, out)))
        for cell, pins in written.items():
            plan = plan_cell(base.cell(cell), library.grids)
            judged = list(plan.capacitance) + list(plan.off_states)
            missing = [pin for pin in judged if pin not in pins]
            if missing:
                raise PinError(f"{corner.name} {cell}: the library has no rise and fall capacitance of "
                               f"{', '.join(missing)}")
            deck = deck_values(Path(out) / corner.name / "points" / f"{cell}.json", sheet_run, judged)
            cases = effective_cases(plan, (slew,)) + effective_cases(plan, (slew,), outputs=True)
            for pin in judged:
                simulated = {case["label"] for case in cases if case["pin"] == pin}
                if simulated != set(deck[pin]):
                    raise PinError(f"{corner.name} {cell}/{pin}: the points hold states {sorted(deck[pin])}, "
                                   f"the plan {sorted(simulated)}")
            ports, _ = kit.subckt(cell)
            window = settle_window(tables[cell], library.capacitance, f"{corner.name} {cell}")
            targets.append(Target(corner=corner, cell=cell, plan=plan, ports=ports, shares=thresholds(template),
                                  written={pin: pins[pin] for pin in judged}, deck=deck, cases=cases,
                                  window=window))
    return targets, runs


# ----------------------------------------------------------------------
# Effective capacitance
# ----------------------------------------------------------------------

def jobs_of(targets, load, run):
    """One effective-capacitance job per case, and the owner of each."""
    jobs, owners = [], {}
    for target in targets:
        for case in target.cases:
            job = effective_job(target.cell, target.ports, target.plan, case, target.corner, target.shares, load,
                                run, window=target.window)
            jobs.append(job)
            owners[job.name] = (target, case)
    return jobs, owners


def effective_of(results, owners):
    """Effective capacitance (pF) by (corner, cell, pin), state and edge, matched by delay."""
    found = {}
    for name, (target, case) in owners.items():
        result = results.get(name)
        if result is None:
            raise PinError(f"{name}: no result")
        try:
            values = effective_values(result, case)
            edges = {edge: positive(values[f"capacitance_delay_{edge}"], f"{name} {edge}") for edge in EDGES}
        except EffectiveError as error:
            raise PinError(str(error))
        except (KeyError, TypeError) as error:
            raise PinError(f"{name}: garbled result ({type(error).__name__}: {error})")
        found.setdefault((target.corner.name, target.cell, case["pin"]), {})[case["label"]] = edges
    return found


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def mean(values):
    values = list(values)
    return sum(values) / len(values)


def compare_pin(corner, cell, pin, written, deck, effective):
    """Each state and edge of the deck beside its effective value, and each written edge beside the mean."""
    if set(deck) != set(effective):
        raise PinError(f"{corner} {cell}/{pin}: deck states {sorted(deck)}, effective states {sorted(effective)}")
    found = [Comparison(corner, cell, pin, state, edge, deck[state][edge], effective[state][edge])
             for state in sorted(deck) for edge in EDGES]
    means = {edge: mean(effective[state][edge] for state in effective) for edge in EDGES}
    found += [Comparison(corner, cell, pin, MEAN, edge, written[edge], means[edge]) for edge in EDGES]
    return found, means


def order_fault(corner, cell, pin, written, means):
    """Where the mean effective rise and fall differ past ORDER_PCT, a written order that differs."""
    low, high = sorted(means.values())
    if (high / low - 1) * 100 <= ORDER_PCT:
        return None
    if (written["rise"] > written["fall"]) == (means["rise"] > means["fall"]) and written["rise"] != written["fall"]:
        return None
    return (f"{cell}/{pin} at {corner}: written rise {written['rise'] * 1e3:.3f} fF and fall "
            f"{written['fall'] * 1e3:.3f} fF do not keep the order of the effective means, rise "
            f"{means['rise'] * 1e3:.3f} fF and fall {means['fall'] * 1e3:.3f} fF")


def judge(targets, effective):
    """Every comparison, each pin's means, and the order faults."""
    comparisons, means, faults = [], {}, []
    for target in targets:
        corner = target.corner.name
        for pin, written in target.written.items():
            measured = effective.get((corner, target.cell, pin))
            if measured is None:
                raise PinError(f"{corner} {target.cell}/{pin}: no effective capacitance")
            found, pin_means = compare_pin(corner, target.cell, pin, written, target.deck[pin], measured)
            comparisons += found
            means[(corner, target.cell, pin)] = pin_means
            fault = order_fault(corner, target.cell, pin, written, pin_means)
            if fault:
                faults.append(fault)
    return comparisons, means, faults


def verdict(comparisons, faults):
    """Worst comparison of each pin, the pins past LIMIT_PCT, and every failure."""
    pins = {}
    for comparison in comparisons:
        pins.setdefault(comparison.key, []).append(comparison)
    worst_of = {key: worst(found) for key, found in sorted(pins.items())}
    listed = {key: found for key, found in worst_of.items() if found.listed()}
    failures = [f"{c.key}: {c.describe()}, more than a factor of {FACTOR} away"
                for c in sorted(comparisons, key=Comparison.sort_key) if c.failed()]
    return worst_of, listed, failures + list(faults)


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

def pending_row(comparison, slew, run):
    return (f"{KEY}{comparison.key}   not met: {comparison.describe()}, the worst over corners, states and "
            f"edges (kit {DRIVER} driver at {slew} ns, plinth pincap run {run})")


def pending_rows(listed, slews, run):
    return [pending_row(found, slews[found.corner], run) for _, found in sorted(listed.items())]


def standing(path):
    """Rows of the pin capacitance block, by CELL/PIN."""
    try:
        rows = read(path)
    except PendingError as error:
        raise PinError(str(error))
    found = {}
    for row in rows:
        if row.key.startswith(KEY):
            pin = row.key[len(KEY):]
            if pin.count("/") != 1:
                raise PinError(f"{path}:{row.line}: {row.key} names no CELL/PIN")
            found[pin] = row
    return found


def row_corner(reason):
    """The corner at which a row's figure was found, or None where it names none."""
    found = ROW_CORNER.search(reason)
    return found.group(1) if found else None


def pending_problems(path, listed, cells, corners=None):
    """Pins past the limit without a row, and rows of checked cells whose pin is within it.

    A row found at a corner this run did not check stands, because the run
    cannot judge it, as when the full set's row names a corner of its own.
    """
    rows = standing(path)
    missing = sorted(key for key in listed if key not in rows)
    stale = sorted(key for key, row in rows.items() if key.split("/")[0] in cells and key not in listed
                   and (corners is None or row_corner(row.reason) in (None, *corners)))
    return ([f"{key}: past {LIMIT_PCT:g} % with no row {KEY}{key} in signoff/pending" for key in missing]
            + [f"{key}: row {KEY}{key} stands in signoff/pending, but every value lies within {LIMIT_PCT:g} %, "
               f"so it must be removed" for key in stale])


def write_pending(path, rows, cells, command, run):
    """Replace the block's rows of the checked cells; rows of other cells stay."""
    kept = [f"{KEY}{key}   {row.reason}" for key, row in sorted(standing(path).items())
            if key.split("/")[0] not in cells]
    ordered = sorted(rows + kept, key=lambda line: line.split()[0])
    replace_block(path, TITLE, KEY, AFTER, ordered,
                  f"# Rows written by {command}, run {run}, for the cells it checked. Each row names the run "
                  f"that found it.")


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

def check(library, corners, out, run, folder, workers=None, pending=PENDING, write=False, command="plinth pincap",
          progress=None):
    """The check of every written cell at the given corners; a dict for pincap.json."""
    started = time.monotonic()
    targets, runs = gather(library, corners, out)
    jobs, owners = jobs_of(targets, library.capacitance.load, run)
    results = {r.name: r for r in run_jobs(jobs, folder, workers=workers, progress=progress)}
    failed = [f"{r.name}: {'; '.join(r.failures[:2])}" for r in results.values() if not r.ok]
    if failed:
        raise PinError(f"{len(failed)} simulations failed, first {failed[0]}")
    comparisons, means, faults = judge(targets, effective_of(results, owners))
    worst_of, listed, failures = verdict(comparisons, faults)

    cells = sorted({target.cell for target in targets})
    slews = {name: entry["slew"] for name, entry in runs.items()}
    rows = pending_rows(listed, slews, run)
    if write:
        write_pending(pending, rows, cells, command, run)
    problems = pending_problems(pending, listed, cells, [corner.name for corner in corners])

    record = dict(run=run, driver=DRIVER, limit_pct=LIMIT_PCT, factor=FACTOR, order_pct=ORDER_PCT,
                  cells=cells, corners={}, pins={key: c.record() for key, c in worst_of.items()},
                  listed={key: row for key, row in zip(sorted(listed), rows)}, failures=failures,
                  pending=problems, written_pending=write)
    for corner in corners:
        mine = [c for c in comparisons if c.corner == corner.name]
        pins = {}
        for key in sorted({c.key for c in mine}):
            cell, pin = key.split("/")
            found = [c for c in mine if c.key == key]
            pins[key] = dict(worst=worst(found).record(), means_ff={e: v * 1e3 for e, v in
                                                                    means[(corner.name, cell, pin)].items()},
                             comparisons=[c.record() for c in found])
        record["corners"][corner.name] = dict(runs[corner.name], pins=pins,
                                              worst=worst(mine).record() if mine else None)
    record.update(jobs=len(jobs), transients=sum(r.transients for r in results.values()),
                  cpu_s=sum(r.cpu for r in results.values()), wall_s=time.monotonic() - started,
                  passed=not failures and not problems)
    return record


def pincheck(set_name="ci", workers=None, out=SHEETS, pending=PENDING, write=False, command=None, progress=None):
    """The check of a set's written libraries; writes pincap.json and pincap.md in out."""
    library = config.load()
    chosen = library.set(set_name)
    corners = [library.corner(name) for name in chosen["corners"]]
    # a check that cannot run leaves no record of an earlier one
    for name in ("pincap.json", "pincap.md"):
        (Path(out) / name).unlink(missing_ok=True)
    run = run_name("pincap")
    command = command or f"plinth pincap --set {set_name} --write-pending"
    record = check(library, corners, out, run, RUNS / run, workers, pending, write, command, progress)
    record["set"] = set_name
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "pincap.json").write_text(json.dumps(record, indent=1) + "\n")
    (Path(out) / "pincap.md").write_text(markdown(record))
    return record


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def corner_table(record):
    """The worst pin of each corner, as lines of a Markdown table."""
    lines = ["| Corner | Pins | Worst pin | State | Edge | Value (fF) | Effective (fF) | Error (%) |",
             "|--------|------|-----------|-------|------|------------|----------------|-----------|"]
    try:
        for corner, entry in record["corners"].items():
            found = entry["worst"]
            lines.append(f"| {corner} | {len(entry['pins'])} | {short(found['cell'])} {found['pin']} "
                         f"| {found['state']} | {found['edge']} | {found['value_ff']:.3f} "
                         f"| {found['effective_ff']:.3f} | {found['error_pct']:+.1f} |")
    except (KeyError, TypeError) as error:
        raise PinError(f"capacitance check record is garbled ({type(error).__name__}: {error})")
    return lines


def counted(count, singular, plural):
    return f"{count} {singular if count == 1 else plural}"


def summary(record):
    """One paragraph on what the check found."""
    try:
        listed, failures, problems = record["listed"], record["failures"], record["pending"]
        words = [f"Capacitance check run {record['run']} set {counted(len(record['pins']), 'pin', 'pins')} at "
                 f"{counted(len(record['corners']), 'corner', 'corners')} beside their effective capacitance, with "
                 f"the kit {record['driver']} driver at the middle shipped slew."]
    except (KeyError, TypeError, AttributeError) as error:
        raise PinError(f"capacitance check record is garbled ({type(error).__name__}: {error})")
    if listed:
        words.append(f"{counted(len(listed), 'pin lies', 'pins lie')} more than {record['limit_pct']:g} % away "
                     f"somewhere, {', '.join(listed)}, and must stand in signoff/pending.")
    else:
        words.append(f"No pin lies more than {record['limit_pct']:g} % away.")
    words.append(f"{counted(len(failures), 'value fails', 'values fail')}, more than a factor of "
                 f"{record['factor']} away or with rise and fall in the wrong order." if failures else
                 f"None lies more than a factor of {record['factor']} away, and every written rise and fall keeps "
                 f"the order of its effective means.")
    if problems:
        words.append(f"{counted(len(problems), 'row', 'rows')} of signoff/pending disagree with the check."
                     if len(problems) > 1 else "1 row of signoff/pending disagrees with the check.")
    return " ".join(words)


def worst_section(record):
    """Findings and each corner's worst pin, for the CI and full-set reports."""
    lines = [summary(record) + " The table below gives each corner's worst pin.", "", *corner_table(record)]
    for title, entries in (("The values below fail.", record["failures"]),
                           ("The rows below of signoff/pending disagree with the check.", record["pending"])):
        if entries:
            lines += ["", title, ""] + [f"- {entry}" for entry in entries]
    return lines


def markdown(record):
    corners = list(record["corners"])
    pins = sorted({key for entry in record["corners"].values() for key in entry["pins"]})
    lines = [
        "# Pin capacitance check",
        "",
        f"Generated by `plinth pincap` in run {record['run']}. The figures below are that run's and no other's.",
        "",
        "## 1. Method",
        "",
        f"The check simulates the effective capacitance of every input pin and three-state output of every "
        f"written cell, in each state and edge, by bisection with the kit {record['driver']} driver at the middle "
        f"shipped slew. Each state and edge of the capacitance deck is set beside its effective value, and each "
        f"written rise and fall capacitance beside the mean over states. The error is the value over the effective "
        f"capacitance, less one. A pin more than {record['limit_pct']:g} % away stands in signoff/pending, and a "
        f"value more than a factor of {record['factor']} away fails. Where the mean effective rise and fall differ "
        f"by more than {record['order_pct']:g} %, the written rise and fall must keep their order.",
        "",
        "## 2. Pins",
        "",
        "The table below gives each pin's worst error in % at each corner, over its states and edges and its "
        "written values.",
        "",
        "| Pin | " + " | ".join(corners) + " |",
        "|-----|" + "|".join("-" * (len(c) + 2) for c in corners) + "|",
    ]
    for key in pins:
        cells = [f"{record['corners'][c]['pins'][key]['worst']['error_pct']:+.1f}"
                 if key in record["corners"][c]["pins"] else "not written" for c in corners]
        lines.append(f"| {short(key)} | " + " | ".join(cells) + " |")
    lines += ["", "## 3. Findings", "", summary(record), ""]
    for title, entries in (("The values below fail.", record["failures"]),
                           ("The rows below of signoff/pending disagree with the check.", record["pending"])):
        if entries:
            lines += [title, ""] + [f"- {entry}" for entry in entries] + [""]
    lines += ["## 4. Simulation", "",
              f"The run made {record['transients']} transients in {record['jobs']} jobs, {record['cpu_s']:.0f} s of "
              f"CPU time and {record['wall_s']:.0f} s of wall time."]
    return "\n".join(lines) + "\n"


def lines(record):
    """What the command prints."""
    found = []
    for corner, entry in record["corners"].items():
        c = entry["worst"]
        found.append(f"{corner}: worst {c['cell']}/{c['pin']} {c['state']} {c['edge']} {c['value_ff']:.3f} fF "
                     f"against {c['effective_ff']:.3f} fF ({c['error_pct']:+.1f} %)")
    found += [f"listed {row}" for row in record["listed"].values()]
    found += [f"FAILED {failure}" for failure in record["failures"]]
    found += [f"PENDING {problem}" for problem in record["pending"]]
    return found
