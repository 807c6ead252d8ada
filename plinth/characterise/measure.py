# ----------------------------------------------------------------------
# measure.py
# ngspice meas results, point by point
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

RESULT  = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)")
FAILED  = re.compile(r"^\s*meas\s+\w+\s+([A-Za-z_]\w*)\b.*failed!", re.IGNORECASE)
MARKER  = re.compile(r"^@(point|scout|done)\s+(\S+)")
SPAN    = re.compile(r"^@span\s+(\S+)")
REACHED = re.compile(r"^@reached\s+(\S+)")
PLOT    = re.compile(r"^@plot\s+(\S+)")

# ngspice's words for a transient that gave up
ABORTS = ("timestep too small", "simulation(s) aborted", "transient solution failed",
          "gmin stepping failed", "source stepping failed", "too many iterations without convergence")
ERRORS = ("error:", "fatal")


class MeasureError(Exception):
    pass


@dataclass
class PointResult:
    name:     str
    values:   dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    aborted:  bool = False
    plots:    list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures and not self.aborted


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def split_points(log):
    """Lines of the log between each point's markers, scouts included."""
    sections, current, done = {}, None, set()
    for line in log.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            kind, name = marker.groups()
            name = name.lower()
            if kind == "done":
                done.add(name)
                current = None
            else:
                current = name if kind == "point" else "scout_" + name
                sections.setdefault(current, [])
            continue
        if current is not None:
            sections[current].append(line)
    return sections, done


def read_point(name, lines, expected, finished):
    """Values of one point; every expected measure must be printed and finite."""
    name = name.lower()
    result = PointResult(name=name)
    printed, failed, reached = {}, set(), []
    for line in lines:
        lowered = line.strip().lower()
        if any(word in lowered for word in ABORTS):
            result.aborted = True
        match = FAILED.match(line)
        if match and match.group(1).lower().startswith(name + "_"):
            failed.add(match.group(1).lower()[len(name) + 1:])
            continue
        match = REACHED.match(line.strip())
        if match:
            reached.append(_number(match.group(1)))
            continue
        match = PLOT.match(line.strip())
        if match:
            result.plots.append(match.group(1))
            continue
        match = RESULT.match(line)
        if match and match.group(1).lower().startswith(name + "_"):
            printed[match.group(1).lower()[len(name) + 1:]] = match.group(2)
    for quantity in expected:
        if quantity in failed:
            result.failures.append(f"{name}_{quantity}: measure failed")
        elif quantity not in printed:
            result.failures.append(f"{name}_{quantity}: not printed")
        else:
            value = _number(printed[quantity])
            if value is None:
                result.failures.append(f"{name}_{quantity}: not a finite number ({printed[quantity]})")
            else:
                result.values[quantity] = value
    # a transient that gave up ends short of its stop time, or makes no plot
    # and leaves the const plot current (decks destroy every plot first)
    if not reached or len(reached) != len(result.plots) or any(v is None or v < 0 for v in reached):
        result.aborted = True
    if any(plot == "const" for plot in result.plots):
        result.aborted = True
    if not finished:
        result.failures.append(f"{name}: the deck stopped before the point ended")
    return result


def read_log(log, names, expected, scouted=None):
    """PointResult for each named point of a deck's log; scouted names a scout's measures.

    expected is the measures of every point, or a dict of them by point.
    """
    scouted = SCOUT_QUANTITIES if scouted is None else scouted
    sections, done = split_points(log)
    errors = [line.strip() for line in log.splitlines()
              if line.strip().lower().startswith(ERRORS) and "measure" not in line.lower()]
    results = {}
    for name in names:
        key = name.lower()
        if key not in sections:
            result = PointResult(name=key, failures=[f"{key}: never started"])
        else:
            wanted = expected[key] if isinstance(expected, dict) else expected
            result = read_point(key, sections[key], wanted, key in done)
            scout = sections.get(f"scout_{key}")
            if scout is not None:
                # the scout sets the point's window and step; a stale one could mislead
                checked = read_point(f"scout_{key}", scout, scouted, True)
                if checked.aborted:
                    result.aborted = True
                elif checked.failures:
                    result.failures += [f"scout of {f}" for f in checked.failures]
        results[key] = result
    return results, errors


def simulated_seconds(log):
    return sum(_number(m.group(1)) or 0.0 for m in map(SPAN.match, log.splitlines()) if m)


def transient_count(log):
    return sum(1 for line in log.splitlines() if line.strip().startswith("@span"))


# ----------------------------------------------------------------------
# Checks on a point's values
# ----------------------------------------------------------------------

ARC_QUANTITIES     = ("cr", "cf", "tr", "tf", "settle_first", "settle_last")
SCOUT_QUANTITIES   = ("cr", "cf", "tr", "tf")
ENABLE_QUANTITIES  = ("delay", "slew", "settle_first", "settle_last")
ENABLE_SCOUT       = ("delay", "slew")
DISABLE_QUANTITIES = ("delay", "before", "after")
CAP_QUANTITIES     = ("charge_rise", "level_rise", "charge_fall", "level_fall", "settle_first", "settle_last")
OUTPUT_QUANTITIES  = ("charge_rise", "level_rise", "charge_fall", "level_fall")


def check_settled(result, first, last, vdd, share):
    """The output must reach its rail before the next edge and before the end.

    A level of None is a floating output, which has no rail to reach.
    """
    for quantity, level in (("settle_first", first), ("settle_last", last)):
        value = result.values.get(quantity)
        if value is not None and level is not None and abs(value - level) > share * vdd:
            result.failures.append(f"{result.name}: output at {value:.4g} V, not settled at "
                                   f"{level:.4g} V when the window closed ({quantity})")
    return result


# A driver fighting a rail draws hundreds of microamperes and a cell that
# drives nothing leaks nanoamperes, so this floor tells them apart.
DRIVE_FLOOR = 1e-6         # A


def check_released(result, level, share):
    """A disable point: the cell drove its held output before the edge and stayed released.

    The hold source's current is positive while the cell drives high
    against a low hold, and negative while it drives low against a high one.
    """
    before, after = result.values.get("before"), result.values.get("after")
    if before is None or after is None:
        return result
    sign = 1 if level else -1
    if sign * before < DRIVE_FLOOR:
        result.failures.append(f"{result.name}: the cell drew {before:.4g} A from the hold before the edge, "
                               f"not at least {DRIVE_FLOOR:.3g} A driving {level}")
    elif abs(after) > share * abs(before):
        result.failures.append(f"{result.name}: the current was back at {abs(after):.4g} A when the window "
                               f"closed, above {share:g} of {abs(before):.4g} A")
    return result
