# ----------------------------------------------------------------------
# map.py
# Yosys mapping of the sample design per library
# ----------------------------------------------------------------------

import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..config import ROOT
from .netlist import NetlistError, read_mapped

YOSYS       = "yosys"
DESIGNS     = ROOT / "designs"
DESIGN      = DESIGNS / "sample.v"
TOP         = "sample"
SCRIPT      = DESIGNS / "map.tcl"
TRIBUF_MAP  = DESIGNS / "tribuf_map.v"
CONSTRAINTS = DESIGNS / "abc.constr"
DELAY_PS    = 2000              # ABC's delay target, which also turns on its buffering
THREE_STATE = "sg13g2_ebufn_2"

CELL_NAME = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z_][\w]*)"?\s*\)', re.M)
DRIVERS   = re.compile(r"^Warning: multiple conflicting drivers for (\S+):$")
DRIVER    = re.compile(r"^\s+port (\S+) of cell (\S+) \((\S+)\)$")
PROBLEMS  = re.compile(r"^Found and reported (\d+) problems\.$")


class MapError(Exception):
    pass


@dataclass
class Mapped:
    liberty:     Path
    netlist:     Path
    cells:       Counter
    three_state: bool                     # the bus mapped to three-state cells
    buses:       list = field(default_factory=list)
    area:        float | None = None


# ----------------------------------------------------------------------
# Library and netlist
# ----------------------------------------------------------------------

def library_cells(liberty_path):
    path = Path(liberty_path)
    try:
        found = CELL_NAME.findall(path.read_text())
    except OSError as error:
        raise MapError(f"{path}: {error.strerror}")
    if not found:
        raise MapError(f"{path}: no cell group")
    return set(found)


def netlist_cells(netlist_path, top=TOP):
    """Cell type of every instance in a written netlist."""
    try:
        netlist = read_mapped(netlist_path, top)
    except NetlistError as error:
        raise MapError(str(error))
    return Counter(cell for cell, _ in netlist.instances.values())


# ----------------------------------------------------------------------
# Yosys check
# ----------------------------------------------------------------------
# Every driver of the internal bus is a three-state cell, which Yosys
# does not know. Its check then reports the bus as a net with conflicting
# drivers. That report is the one problem allowed, and only where every
# driver is the Z pin of the three-state cell.

def check_report(text, three_state_cell=THREE_STATE):
    """Nets with only three-state drivers; any other problem fails."""
    lines = text.splitlines()
    counted = [int(m.group(1)) for m in map(PROBLEMS.match, lines) if m]
    if not counted and "Found and reported 0 problems." not in text:
        if not any(line.startswith("Checking module") for line in lines):
            raise MapError("the Yosys check report is empty or unreadable")
    buses, problems, index = [], [], 0
    while index < len(lines):
        line = lines[index]
        drivers = DRIVERS.match(line)
        if drivers:
            ports = []
            index += 1
            while index < len(lines) and DRIVER.match(lines[index]):
                ports.append(DRIVER.match(lines[index]).groups())
                index += 1
            if len(ports) >= 2 and all(kind == three_state_cell and port.startswith("Z")
                                       for port, _, kind in ports):
                buses.append(drivers.group(1))
            else:
                problems.append(line + " " + ", ".join(f"{port} of {kind}" for port, _, kind in ports))
            continue
        if line.startswith("Warning:"):
            problems.append(line)
        index += 1
    reported = sum(counted)
    if reported != len(buses) + len(problems):
        problems.append(f"Yosys reported {reported} problems, {len(buses) + len(problems)} were read")
    if problems:
        raise MapError("Yosys check: " + " / ".join(problems[:5]))
    return buses


# ----------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------

def map_design(liberty_path, folder, required=()):
    """Map the sample design to one library; every required cell it holds must be used."""
    liberty_path = Path(liberty_path).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = library_cells(liberty_path)
    three_state = THREE_STATE in cells

    environment = dict(os.environ)
    environment.update({
        "TMPDIR":             "/tmp",        # ABC hangs under a long TMPDIR
        "PLINTH_LIBERTY":     str(liberty_path),
        "PLINTH_FOLDER":      str(folder),
        "PLINTH_TOP":         TOP,
        "PLINTH_DESIGN":      str(DESIGN),
        "PLINTH_THREE_STATE": "cell" if three_state else "logic",
        "PLINTH_TRIBUF_MAP":  str(TRIBUF_MAP),
        "PLINTH_CONSTRAINTS": str(CONSTRAINTS),
        "PLINTH_DELAY_PS":    str(DELAY_PS),
    })
    for stale in ("stat.txt", "check.txt", f"{TOP}.v"):
        (folder / stale).unlink(missing_ok=True)
    command = [YOSYS, "-q", "-l", str(folder / "yosys.log"), "-c", str(SCRIPT)]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise MapError(f"{YOSYS}: not found")
    if done.returncode != 0:
        shown = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise MapError(f"yosys exited with {done.returncode}: " + " / ".join(shown))

    try:
        buses = check_report((folder / "check.txt").read_text())
    except OSError:
        raise MapError(f"{folder / 'check.txt'}: Yosys wrote no check report")
    netlist = folder / f"{TOP}.v"
    used = netlist_cells(netlist)
    unknown = sorted(set(used) - cells)
    if unknown:
        raise MapError(f"{netlist.name}: instances of {unknown}, which {liberty_path.name} does not hold")
    if not used:
        raise MapError(f"{netlist.name}: no cell instance")
    unused = sorted((set(required) & cells) - set(used))
    if unused:
        raise MapError(f"{netlist.name}: does not use {unused}")
    if three_state and not buses:
        raise MapError(f"{netlist.name}: the bus is not driven by {THREE_STATE}")
    return Mapped(liberty=liberty_path, netlist=netlist, cells=used, three_state=three_state, buses=buses,
                  area=stat_area((folder / "stat.txt").read_text()))


def stat_area(text):
    match = re.search(r"Chip area for module '\\?\S+': ([\d.]+)", text)
    if not match:
        raise MapError("the Yosys statistics give no chip area")
    return float(match.group(1))
