# ----------------------------------------------------------------------
# lookup.py
# NLDM table lookup as OpenSTA does it
# ----------------------------------------------------------------------
# The interval is the one with axis[i] <= value < axis[i+1]; values past
# either end extrapolate linearly from the end interval.

from dataclasses import dataclass


class TableLookupError(Exception):
    pass


VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def interval(axis, value):
    """Index i of the interval and the weight of axis[i+1]."""
    if len(axis) < 2:
        raise TableLookupError("an axis needs two points to interpolate")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableLookupError(f"axis is not increasing: {list(axis)}")
    if value <= axis[0]:
        index = 0
    elif value >= axis[-1]:
        index = len(axis) - 2
    else:
        index = max(i for i in range(len(axis) - 1) if axis[i] <= value)
    low, high = axis[index], axis[index + 1]
    return index, (value - low) / (high - low)


@dataclass
class Lookup:
    value:   float
    entries: list        # ((i, j), entry, weight)

    def explain(self):
        lines = [f"{weight:+.6f} x {entry:.6g} at [{i}][{j}]" for (i, j), entry, weight in self.entries]
        return "\n".join(lines + [f"= {self.value:.6g}"])


def bilinear(index_1, index_2, values, x, y):
    """Value of a two-axis table at slew x and load y, with its entries and weights."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableLookupError("table shape does not match its axes")
    i, u = interval(index_1, x)
    j, v = interval(index_2, y)
    entries = [((i, j), values[i][j], (1 - u) * (1 - v)),
               ((i + 1, j), values[i + 1][j], u * (1 - v)),
               ((i, j + 1), values[i][j + 1], (1 - u) * v),
               ((i + 1, j + 1), values[i + 1][j + 1], u * v)]
    return Lookup(value=sum(entry * weight for _, entry, weight in entries), entries=entries)


def linear(index_1, values, x):
    if len(values) != len(index_1):
        raise TableLookupError("table shape does not match its axis")
    i, u = interval(index_1, x)
    entries = [((i, 0), values[i], 1 - u), ((i + 1, 0), values[i + 1], u)]
    return Lookup(value=sum(entry * weight for _, entry, weight in entries), entries=entries)
