# ----------------------------------------------------------------------
# path_report.py
# OpenSTA's report of the longest paths, read back
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field

REPORTED = 1000             # paths OpenSTA may report; more fails as a cut-off report

# A printed figure of -digits 6 is off by up to half its last digit, and
# OpenSTA computes in single precision.
DIGIT     = 0.5e-6
PRECISION = 1e-7

EDGES = {"^": "rise", "v": "fall"}


class PathError(Exception):
    pass


# ----------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------

NUMBER   = r"-?\d+\.\d+"
START_AT = re.compile(r"^Startpoint: (\S+) \(input port\)$")
END_AT   = re.compile(r"^Endpoint: (\S+) \(output port\)$")
GROUP    = re.compile(r"^Path Group: unconstrained$")
KIND     = re.compile(r"^Path Type: max$")
HEADER   = re.compile(r"^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description$")
RULE     = re.compile(r"^-+$")
EXTERNAL = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+([\^v])\s+input external delay$")
DRIVER   = re.compile(rf"^(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
LOAD     = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
NET      = re.compile(r"^(\S+)\s+\(net\)$")
ARRIVAL  = re.compile(rf"^({NUMBER})\s+data arrival time$")
OPEN     = re.compile(r"^\(Path is unconstrained\)$")
FINISHED = "@end"


@dataclass
class Stage:
    instance:    str
    cell:        str
    input:       str
    output:      str
    input_edge:  str            # rise or fall
    output_edge: str
    input_slew:  float          # ns, at the input pin
    slew:        float          # ns, at the output pin
    load:        float          # pF, total output net capacitance
    fanout:      int
    delay:       float          # ns, of the arc
    arrival:     float          # ns, at the output pin
    net:         str            # output net
    kind:        str = ""       # timing_type of the worst arc
    arc:         str = ""       # its when, default or enable
    side:        dict = field(default_factory=dict)
    how:         str = ""       # how the side state was chosen
    timing:      object = None  # the worst arc's Timing


@dataclass
class TimedPath:
    start:      str
    start_edge: str
    start_slew: float
    start_net:  str
    end:        str
    end_edge:   str
    arrival:    float
    stages:     list

    def label(self):
        return f"{self.start} {self.start_edge} to {self.end} {self.end_edge}"

    def key(self):
        return (self.start, self.start_edge, self.end, self.end_edge,
                tuple((s.instance, s.input, s.input_edge, s.output_edge) for s in self.stages))


class _Lines:
    """Non-blank report lines with their numbers, read one at a time."""

    def __init__(self, report):
        self.lines = [(number, line.strip()) for number, line in enumerate(report.splitlines(), 1)
                      if line.strip()]
        self.index = 0

    def more(self):
        return self.index < len(self.lines)

    def peek(self):
        return self.lines[self.index][1] if self.more() else None

    def take(self, pattern, what):
        if not self.more():
            raise PathError(f"OpenSTA report ends where {what} was due")
        number, line = self.lines[self.index]
        match = pattern.match(line)
        if not match:
            raise PathError(f"OpenSTA report line {number}: {line!r} is not {what}")
        self.index += 1
        return match


def _time(expected, found, where):
    if abs(expected - found) > 2 * DIGIT + PRECISION:
        raise PathError(f"OpenSTA report: {where} at {found:.6f} ns, not the {expected:.6f} ns that its delays sum to")


def _path(lines):
    start = lines.take(START_AT, "a Startpoint line").group(1)
    end = lines.take(END_AT, "an Endpoint line").group(1)
    lines.take(GROUP, "the unconstrained path group")
    lines.take(KIND, "the max path type")
    lines.take(HEADER, "the column header")
    lines.take(RULE, "a rule")
    external = lines.take(EXTERNAL, "the input external delay")
    port = lines.take(DRIVER, "the start port")
    _, _, slew, delay, at, edge, pin, kind = port.groups()
    if pin != start or kind != "in":
        raise PathError(f"OpenSTA report: path from {start} begins at {pin} ({kind})")
    _time(float(external.group(2)) + float(delay), float(at), f"start {pin}")
    start_edge, start_slew, time_now = EDGES[edge], float(slew), float(at)
    net = lines.take(NET, "a net line").group(1)
    start_net, stages = net, []

    while True:
        load = lines.take(LOAD, "an input pin or the end port")
        slew, wire, at, edge, pin, kind = load.groups()
        _time(time_now + float(wire), float(at), pin)
        time_now = float(at)
        if kind == "out":
            if pin != end:
                raise PathError(f"OpenSTA report: path to {end} ends at {pin}")
            arrival = float(lines.take(ARRIVAL, "the data arrival time").group(1))
            _time(time_now, arrival, "the data arrival time")
            lines.take(RULE, "a rule")
            lines.take(OPEN, "the unconstrained path note")
            if not stages:
                raise PathError(f"OpenSTA report: path to {end} has no stage")
            return TimedPath(start=start, start_edge=start_edge, start_slew=start_slew, start_net=start_net,
                             end=end, end_edge=EDGES[edge], arrival=arrival, stages=stages)
        instance, _, input_pin = pin.rpartition("/")
        input_edge, input_slew = EDGES[edge], float(slew)
        driver = lines.take(DRIVER, f"the output pin of {instance}")
        fanout, cap, slew, delay, at, edge, pin, cell = driver.groups()
        owner, _, output_pin = pin.rpartition("/")
        if not instance or owner != instance or cell != kind:
            raise PathError(f"OpenSTA report: stage from {load.group(5)} ({kind}) leaves at {pin} ({cell})")
        _time(time_now + float(delay), float(at), pin)
        time_now = float(at)
        net = lines.take(NET, "a net line").group(1)
        stages.append(Stage(instance=instance, cell=cell, input=input_pin, output=output_pin,
                            input_edge=input_edge, output_edge=EDGES[edge], input_slew=input_slew,
                            slew=float(slew), load=float(cap), fanout=int(fanout), delay=float(delay),
                            arrival=float(at), net=net))


def read_report(report):
    """Every path of a paths.tcl report; any line not read fails."""
    lines, found = _Lines(report), []
    while lines.more() and lines.peek() != FINISHED:
        found.append(_path(lines))
    if not lines.more():
        raise PathError("OpenSTA report has no end mark; the run stopped early")
    lines.take(re.compile(re.escape(FINISHED) + "$"), "the end mark")
    if lines.more():
        raise PathError(f"OpenSTA report: {lines.peek()!r} after the end mark")
    if not found:
        raise PathError("OpenSTA report holds no path")
    if len(found) >= REPORTED:
        raise PathError(f"OpenSTA reported {len(found)} paths, the most it was allowed; some may be cut off")
    keys = [path.key() for path in found]
    if len(set(keys)) != len(keys):
        raise PathError("OpenSTA report gives a path twice")
    return found


def by_arrival(found):
    """Every path, the longest first, the first reported first among equals."""
    order = sorted(range(len(found)), key=lambda index: (-found[index].arrival, index))
    return [found[index] for index in order]


def longest(found, count):
    """The count longest paths, one an endpoint, the first reported first among equals."""
    kept, ends = [], set()
    for path in by_arrival(found):
        if path.end not in ends:
            kept.append(path)
            ends.add(path.end)
    if len(kept) < count:
        raise PathError(f"OpenSTA reported paths to {len(kept)} endpoints, fewer than the {count} asked for")
    return kept[:count]
