# ----------------------------------------------------------------------
# driver.py
# Input edge shape from a kit cell's output
# ----------------------------------------------------------------------

from pathlib import Path

from .. import config, kit
from ..characterise.decks import NETLIST, environment, number
from ..characterise.edge import EdgeError, check_shape
from ..characterise.jobs import thresholds
from ..liberty.reader import read_template
from ..run import Job, run_jobs

CORNER  = "typ_1p20V_25C"
DRIVER  = "sg13g2_inv_1"
LOADS   = (0.05, 0.1, 0.2, 0.4)      # pF; the shape is taken at the last
RAMP    = 0.1e-9                     # s, 20 to 80 % of the first stage's input
# Where the edge is within 0.1 % of a rail it is taken to start or end,
# because the measured edge reaches its rail only after a long tail.
SHARES  = (0.001, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.999)
ENDS    = 0.001
# Estimates for the transient only: seconds of output slew per pF, and
# the step as a share of it
SLEW_PER_PF = 4e-9
STEP_SHARE  = 1 / 400
SETTLED     = 0.001             # share of vdd the output must reach before each edge and at the end
DIGITS      = 4                 # decimals of the written shape


class DriverError(Exception):
    pass


# ----------------------------------------------------------------------
# Normalised edge
# ----------------------------------------------------------------------

def normalised(times, shares, thresholds):
    """Times of an edge's crossings in units of its threshold-to-threshold time, 50 % at zero."""
    lower, upper = thresholds
    crossing = dict(zip(shares, times))
    for share in (lower, 0.5, upper):
        if share not in crossing:
            raise DriverError(f"no crossing of {share} among the measured shares")
    slew = crossing[upper] - crossing[lower]
    if not slew > 0:
        raise DriverError(f"the edge crosses {upper} before {lower}")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise DriverError("the edge's crossings are not in rising time")
    return [(time - crossing[0.5]) / slew for time in times]


def shape_of(rise, fall, shares=SHARES):
    """Written shape: the mean of both edges, from 0 at the first share to 1 at the last."""
    if len(rise) != len(shares) or len(fall) != len(shares):
        raise DriverError("both edges need a time at every share")
    if shares[0] != ENDS or shares[-1] != 1 - ENDS:
        raise DriverError(f"the shares must run from {ENDS} to {1 - ENDS}")
    mean = [(a + b) / 2 for a, b in zip(rise, fall)]
    written = [0.0] + list(shares[1:-1]) + [1.0]
    points = [(round(time - mean[0], DIGITS), share) for time, share in zip(mean, written)]
    try:
        return check_shape(points, "measured edge")
    except EdgeError as error:
        raise DriverError(str(error))


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def render(corner, run, loads=LOADS, fallback=False, netlist=NETLIST):
    ports, _ = kit.subckt(DRIVER)
    first = {"A": "in", "Y": "middle", "VDD": "VDD", "VSS": "VSS"}
    second = {"A": "middle", "Y": "out", "VDD": "VDD", "VSS": "VSS"}
    if set(ports) != set(first):
        raise DriverError(f"{DRIVER}: ports {ports}, not {sorted(first)}")
    slowest = SLEW_PER_PF * max(loads)
    t_rise = 0.1e-9
    t_fall = t_rise + 20 * slowest + 1e-9
    points = [dict(name=f"l{index}", load=load, step=SLEW_PER_PF * load * STEP_SHARE)
              for index, load in enumerate(loads)]
    return environment().get_template("driver.sp").render(
        driver=dict(cell=DRIVER), corner=corner, run=run, netlist=netlist, fallback=fallback, vdd=corner.vdd,
        first=[first[port] for port in ports], second=[second[port] for port in ports], t_rise=t_rise,
        t_fall=t_fall, t_stop=t_fall + 20 * slowest + 1e-9, ramp=RAMP / 0.6, points=points, shares=SHARES)


def expected():
    names = [f"{edge}_{index}" for index in range(len(SHARES)) for edge in ("rise", "fall")]
    return tuple(names) + ("first", "high", "last")


def settled(vdd):
    def check(point):
        for name, level in (("first", 0.0), ("high", vdd), ("last", 0.0)):
            value = point.values.get(name)
            if value is not None and abs(value - level) > SETTLED * vdd:
                point.failures.append(f"output at {value:.4g} V, not within {SETTLED * 100:g} % of vdd of {level:.4g} V ({name})")
        return point
    return check


def study(run, folder, workers=1, loads=LOADS):
    """Normalised rise and fall at every load, and the written shape from the largest."""
    library = config.load()
    corner = library.corner(CORNER)
    template = read_template(kit.shipped_liberty(CORNER))
    shares = tuple(thresholds(template))

    def make(only=None, fallback=False):
        return render(corner, run, loads, fallback)

    job = Job(name=f"{CORNER}/{DRIVER}/driver", render=make, points=[f"l{i}" for i in range(len(loads))],
              expected=expected(), check=settled(corner.vdd))
    result = run_jobs([job], Path(folder), workers=workers)[0]
    if not result.ok:
        raise DriverError("the driver run failed: " + "; ".join(result.failures[:3]) + f" (deck {result.deck})")

    edges = []
    for index, load in enumerate(loads):
        values = result.values[f"l{index}"]
        rise = normalised([values[f"rise_{k}"] for k in range(len(SHARES))], SHARES, shares)
        fall = normalised([values[f"fall_{k}"] for k in range(len(SHARES))], SHARES, shares)
        slews = [(values[f"{edge}_{SHARES.index(shares[1])}"] - values[f"{edge}_{SHARES.index(shares[0])}"]) * 1e9
                 for edge in ("rise", "fall")]
        edges.append(dict(load=load, rise=rise, fall=fall, slews=slews))
    last, before = edges[-1], edges[-2]
    change = max(abs(a - b) for edge in ("rise", "fall") for a, b in zip(last[edge], before[edge]))
    return {"run": run, "corner": CORNER, "thresholds": shares, "edges": edges, "change": change,
            "shape": shape_of(last["rise"], last["fall"]), "cpu": result.cpu}


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def toml_lines(found):
    pairs = ", ".join(f"[{number(time)}, {number(share)}]" for time, share in found["shape"])
    return [f'run   = "{found["run"]}"', f"shape = [{pairs}]"]


def report(found, path):
    lower, upper = found["thresholds"]
    lines = [
        "# Driver edge study",
        "",
        f"Generated by `plinth driver` in run {found['run']}. The figures below are that run's.",
        "",
        "## 1. Method",
        "",
        f"A kit {DRIVER} at {found['corner']} drives a plain capacitor and is itself driven by a kit {DRIVER} "
        f"from a straight ramp of {RAMP * 1e9:g} ns. Each output edge is timed where it crosses the shares of "
        "the swing in the table below, and the times are given in units of its "
        f"{lower * 100:g} to {upper * 100:g} % time from its 50 % crossing. At these loads the output edge is much "
        "slower than its input, so its shape is the driving cell's own and no longer changes with load. The "
        "input edge of the table decks is the mean of the rise and the fall at the largest load, taken to "
        f"start and end where it lies within {ENDS * 100:g} % of its rails.",
        "",
        "## 2. Edges",
        "",
        "The table below gives each edge's crossing times by share of the swing.",
        "",
        "| Load (pF) | Edge | 20 to 80 % (ns) | " + " | ".join(f"{share:g}" for share in SHARES) + " |",
        "|-----------|------|-----------------|" + "|".join("-----" for _ in SHARES) + "|",
    ]
    for edge in found["edges"]:
        for index, name in enumerate(("rise", "fall")):
            lines.append(f"| {edge['load']:g} | {name} | {edge['slews'][index]:.4f} | "
                         + " | ".join(f"{time:+.3f}" for time in edge[name]) + " |")
    straight = [(share - 0.5) / (upper - lower) for share in SHARES]
    lines.append("| | straight ramp | | " + " | ".join(f"{time:+.3f}" for time in straight) + " |")
    lines += [
        "",
        f"Between the two largest loads no crossing moved by more than {found['change']:.4f} units.",
        "",
        "## 3. Written edge",
        "",
        "The lines below are the `[edge]` table of sheets/sg13g2.toml and the `waveform` of signoff's "
        "`[models]` table, with times from the edge's start.",
        "",
        "```",
        *toml_lines(found),
        "```",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
