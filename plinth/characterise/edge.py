# ----------------------------------------------------------------------
# edge.py
# Input edge of the table decks
# ----------------------------------------------------------------------

from dataclasses import dataclass

# A straight ramp, rail to rail
STRAIGHT = ((0.0, 0.0), (1.0, 1.0))


class EdgeError(Exception):
    pass


def check_shape(shape, where="edge shape"):
    """Points (time, share of swing) from 0 to 1, in rising time and never falling share."""
    try:
        points = tuple((float(time), float(share)) for time, share in shape)
    except (TypeError, ValueError):
        raise EdgeError(f"{where}: points must be pairs of numbers, not {shape!r}")
    if len(points) < 2:
        raise EdgeError(f"{where}: needs at least two points")
    if points[0][1] != 0 or points[-1][1] != 1:
        raise EdgeError(f"{where}: must run from share 0 to share 1, not {points[0][1]} to {points[-1][1]}")
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if not t1 > t0:
            raise EdgeError(f"{where}: times must rise, and {t1} follows {t0}")
        if s1 < s0:
            raise EdgeError(f"{where}: shares must not fall, and {s1} follows {s0}")
    return points


@dataclass(frozen=True)
class Edge:
    """The library's slew thresholds and the shape that each input edge takes.

    The shape is scaled in time so that its lower to upper threshold time is
    the slew index, as signoff scales its [models] waveform, and it is
    linear between its points.
    """
    lower: float
    upper: float
    shape: tuple = STRAIGHT

    def __post_init__(self):
        if not 0 < self.lower < 0.5 < self.upper < 1:
            raise EdgeError(f"slew thresholds {self.lower} and {self.upper} must lie either side of 50 %")
        object.__setattr__(self, "shape", check_shape(self.shape))

    def __iter__(self):
        # the thresholds unpack as a pair, as the decks take them
        return iter((self.lower, self.upper))

    def crossing(self, share):
        """Time of the shape's first crossing of a share, in the shape's own units."""
        for (t0, s0), (t1, s1) in zip(self.shape, self.shape[1:]):
            if s0 <= share <= s1 and s1 > s0:
                return t0 + (share - s0) * (t1 - t0) / (s1 - s0)
        raise EdgeError(f"the edge shape never crosses {share}")

    def unit(self, slew):
        """Seconds of one unit of the shape at a slew (s)."""
        return slew / (self.crossing(self.upper) - self.crossing(self.lower))

    def span(self, slew):
        """Time from the edge's start to its end at a slew (s)."""
        return (self.shape[-1][0] - self.shape[0][0]) * self.unit(slew)

    def middle(self, slew):
        """Time from the edge's start to its 50 % crossing at a slew (s)."""
        return (self.crossing(0.5) - self.shape[0][0]) * self.unit(slew)

    def offsets(self, slew, shares=()):
        """(time from the start in s, share) of the edge's points at a slew (s).

        Each of shares adds a point on the edge where it crosses that share,
        which leaves the edge as it was and puts a time point there.
        """
        points = list(self.shape)
        for share in shares:
            time = self.crossing(share)
            if all(abs(time - t) > 1e-12 for t, _ in points):
                points.append((time, share))
        points.sort()
        unit, first = self.unit(slew), self.shape[0][0]
        return [((time - first) * unit, share) for time, share in points]

    def levels(self, start, slew, before, after, shares=()):
        """(time, volts) of the edge's points, from start (s) at a slew (s)."""
        return [(start + offset, before + share * (after - before))
                for offset, share in self.offsets(slew, shares)]

    def straight(self):
        return self.shape == STRAIGHT
