# ----------------------------------------------------------------------
# sta.py
# OpenSTA runs and their report_dcalc figures
# ----------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..config import ROOT

STA     = "sta"
SCRIPTS = ROOT / "sta"

ARC      = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
HEADER   = re.compile(r"^\S+ \S+ -> \S+ \S+$")
FIGURE   = re.compile(r"^\|?\s*(total_output_net_capacitance|Delay|Slew)\s*=\s*(\S+)\s*$")
COMPLAIN = re.compile(r"^(Warning|Error)\b", re.IGNORECASE)
EDGES    = {"^": "rise", "v": "fall"}


class StaError(Exception):
    pass


@dataclass
class Arc:
    related:      str
    related_edge: str           # rise or fall
    pin:          str
    edge:         str           # rise or fall of the output
    capacitance:  float         # total output net capacitance (library units)
    delay:        float
    slew:         float


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

def run(script, variables, folder):
    """Output of one OpenSTA run; any warning or error fails it."""
    environment = dict(os.environ)
    environment.update({f"PLINTH_{name.upper()}": str(value) for name, value in variables.items()})
    command = [STA, "-no_init", "-no_splash", "-exit", str(Path(script))]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise StaError(f"{STA}: not found")
    text = done.stdout + done.stderr
    complaints = [line for line in text.splitlines() if COMPLAIN.match(line.strip())]
    if done.returncode != 0 or complaints:
        shown = complaints[:5] or text.strip().splitlines()[-5:]
        raise StaError(f"{Path(script).name} exited with {done.returncode}: " + " / ".join(shown))
    return text


# ----------------------------------------------------------------------
# report_dcalc
# ----------------------------------------------------------------------

def dcalc_arcs(text):
    """Each rise or fall arc of a report_dcalc, with its load, delay and slew; any other arc fails."""
    sections, current = [], None
    for line in text.splitlines():
        arc = ARC.match(line.strip())
        if arc:
            current = {"arc": arc.groups(), "figures": {}}
            sections.append(current)
            continue
        if HEADER.match(line.strip()):
            # a three-state arc such as TE_B v -> Z Z1 has no rise or fall
            raise StaError(f"report_dcalc arc {line.strip()!r} is not a rise or fall arc")
        figure = FIGURE.match(line.strip())
        if figure and current is not None:
            current["figures"].setdefault(figure.group(1), figure.group(2))

    if not sections:
        raise StaError("report_dcalc printed no arc")
    arcs = []
    for section in sections:
        related, related_edge, pin, edge = section["arc"]
        where = f"report_dcalc arc {related} {related_edge} -> {pin} {edge}"
        values = {}
        for name in ("total_output_net_capacitance", "Delay", "Slew"):
            if name not in section["figures"]:
                raise StaError(f"{where}: no {name}")
            try:
                values[name] = float(section["figures"][name])
            except ValueError:
                raise StaError(f"{where}: {name} {section['figures'][name]!r} is not a number")
        arcs.append(Arc(related=related, related_edge=EDGES[related_edge], pin=pin, edge=EDGES[edge],
                        capacitance=values["total_output_net_capacitance"], delay=values["Delay"],
                        slew=values["Slew"]))
    return arcs
