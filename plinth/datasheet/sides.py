# ----------------------------------------------------------------------
# sides.py
# The side-state record beside a written Liberty file
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

# A winner names the side state and the related pin's edge: "B&!C, A rise",
# or "-, A rise" where the cell has no side input.
WINNER = re.compile(r"^(?P<state>\S+), (?P<pin>\w+) (?P<edge>rise|fall)$")


class SidesError(Exception):
    pass


def read_sides(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise SidesError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise SidesError(f"{path}: not JSON ({error.msg})")
    if not isinstance(record, dict):
        raise SidesError(f"{path}: not a sides record")
    return record


def arc_winners(sides, cell, output, related, kind, when, table):
    """Winner rows of one table of one arc; the arc must have exactly one entry."""
    entries = [entry for entry in sides.get(cell, []) if isinstance(entry, dict)
               and (entry.get("pin"), entry.get("related_pin"), entry.get("timing_type"), entry.get("when", ""))
               == (output, related, kind, when or "")]
    if len(entries) != 1:
        found = "no" if not entries else f"{len(entries)}"
        raise SidesError(f"sides record: {found} entry for {cell} {related} -> {output} {kind} "
                         + (f"arc when {when}" if when else "default arc"))
    winners = entries[0].get("winners", {}).get(table)
    if not winners:
        raise SidesError(f"sides record: {cell} {related} -> {output} has no {table} entry")
    return winners


def parse_winner(label, related):
    """Side levels and input edge of a winner label of the related pin."""
    match = WINNER.match(label) if isinstance(label, str) else None
    if not match:
        raise SidesError(f"winner {label!r} is not 'state, pin edge'")
    if match["pin"] != related:
        raise SidesError(f"winner {label!r} is not an edge of {related}")
    side = {}
    if match["state"] != "-":
        for literal in match["state"].split("&"):
            pin = literal.removeprefix("!")
            if not re.fullmatch(r"\w+", pin) or pin in side:
                raise SidesError(f"winner {label!r} is not a state")
            side[pin] = 0 if literal.startswith("!") else 1
    return side, match["edge"]
