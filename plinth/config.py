# ----------------------------------------------------------------------
# config.py
# Library description: cells, corners, sets
# ----------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .characterise.edge import EdgeError, check_shape

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "sheets" / "sg13g2.toml"


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:      str
    models:    str
    vdd:       float
    temp:      float
    shipped:   bool = False
    generated: bool = False


@dataclass(frozen=True)
class Cell:
    name:    str
    kind:    str
    support: bool = False


@dataclass(frozen=True)
class Conditions:
    """Input slew and receiver load of the capacitance decks."""
    slew: float                 # ns, 20 to 80 % of the input ramp
    load: float                 # pF, on every output of the cell


@dataclass
class Library:
    name:     str
    kit:      str
    template: str
    cells:    dict = field(default_factory=dict)
    corners:  dict = field(default_factory=dict)
    sets:     dict = field(default_factory=dict)
    grids:    dict = field(default_factory=dict)     # (cell, arc key) -> (slews, loads)
    grid_runs: dict = field(default_factory=dict)    # (cell, arc key) -> refine run of the grid
    left_out: dict = field(default_factory=dict)     # (cell, corner) -> {arc key: reason}
    generated_misses: dict = field(default_factory=dict)  # (set, cell, corner) -> {arc key: reason}
    refine:   dict = field(default_factory=dict)
    rates:    dict = field(default_factory=dict)     # corner -> CPU seconds per transient
    capacitance: Conditions | None = None
    release:  float | None = None                 # disable delay's current share
    average:  dict = field(default_factory=dict)     # tables and value ranges every run averages
    edge:     tuple = ()                             # (time, share) of the table decks' input edge
    edge_run: str = ""                               # the study run that drew the edge

    def corner(self, name):
        if name not in self.corners:
            raise ConfigError(f"unknown corner {name}")
        return self.corners[name]

    def cell(self, name):
        if name not in self.cells:
            raise ConfigError(f"unknown cell {name}")
        return self.cells[name]

    def set(self, name):
        if name not in self.sets:
            raise ConfigError(f"unknown set {name}; known: {', '.join(sorted(self.sets))}")
        return self.sets[name]


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

CELL_KEYS   = {"name", "kind", "support"}
CORNER_KEYS = {"name", "models", "vdd", "temp", "shipped", "generated"}
SET_KEYS    = {"cells", "corners", "fallback", "compare", "trend", "generate"}
GRID_KEYS   = {"cell", "arc", "slews", "loads", "status", "worst", "left_out", "run"}
LEFT_KEYS   = {"corner", "error"}
MISS_KEYS   = {"set", "corner", "cell", "arc", "error", "run"}
REFINE_KEYS = {"corners", "disable_every_corner", "rounds", "points", "points_ci", "points_enable", "bound_pct",
               "bound_ps", "whole_pct", "whole_ps"}
CAPACITANCE_KEYS = ("slew", "load")
DISABLE_KEYS     = {"release"}
AVERAGE_KEYS     = {"tables", "slew", "load"}
EDGE_KEYS        = {"shape", "run"}


def _check_keys(table, allowed, where):
    unknown = set(table) - allowed
    if unknown:
        raise ConfigError(f"{where}: unknown keys {', '.join(sorted(unknown))}")


def conditions(table, where):
    """Capacitance conditions; every key present, each a positive number."""
    if table is None:
        raise ConfigError(f"{where}: no [capacitance] table")
    _check_keys(table, set(CAPACITANCE_KEYS), f"{where} capacitance")
    values = {}
    for key in CAPACITANCE_KEYS:
        if key not in table:
            raise ConfigError(f"{where} capacitance: no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise ConfigError(f"{where} capacitance: {key} must be a positive number, not {value!r}")
        values[key] = float(value)
    return Conditions(**values)


def release(table, where):
    """Share of the driving current at which a disable delay ends."""
    if table is None:
        raise ConfigError(f"{where}: no [disable] table")
    _check_keys(table, DISABLE_KEYS, f"{where} disable")
    value = table.get("release")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and 0 < value < 1):
        raise ConfigError(f"{where} disable: release must be a share between 0 and 1, not {value!r}")
    return float(value)


def input_edge(table, where):
    """Shape of the table decks' input edge and the run that drew it."""
    if table is None:
        raise ConfigError(f"{where}: no [edge] table")
    _check_keys(table, EDGE_KEYS, f"{where} edge")
    if not isinstance(table.get("run"), str) or not table["run"]:
        raise ConfigError(f"{where} edge: no run")
    try:
        shape = check_shape(table.get("shape") or (), f"{where} edge shape")
    except EdgeError as error:
        raise ConfigError(str(error))
    return shape, table["run"]


def average(table, where):
    """The tables and the ranges by value that every sheet run averages."""
    if table is None:
        raise ConfigError(f"{where}: no [average] table")
    _check_keys(table, AVERAGE_KEYS, f"{where} average")
    tables = table.get("tables")
    if not isinstance(tables, list) or not tables or not all(isinstance(name, str) for name in tables):
        raise ConfigError(f"{where} average: tables must be a list of table names, not {tables!r}")
    for key in ("slew", "load"):
        if not isinstance(table.get(key), str) or table[key].count(":") != 1:
            raise ConfigError(f"{where} average: {key} must be LOW:HIGH, not {table.get(key)!r}")
    return dict(table)


def load(path=SHEET):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}")

    head = data.get("library")
    if not head:
        raise ConfigError(f"{path}: no [library] table")
    library = Library(name=head["name"], kit=head["kit"], template=head["template"])

    for entry in data.get("cell", []):
        _check_keys(entry, CELL_KEYS, f"{path} cell")
        cell = Cell(**entry)
        library.cells[cell.name] = cell

    for entry in data.get("corner", []):
        _check_keys(entry, CORNER_KEYS, f"{path} corner")
        corner = Corner(**entry)
        if corner.models not in ("mos_tt", "mos_ss", "mos_ff"):
            raise ConfigError(f"{corner.name}: unknown model section {corner.models}")
        library.corners[corner.name] = corner

    for name, entry in data.get("set", {}).items():
        _check_keys(entry, SET_KEYS, f"{path} set {name}")
        for cell in entry["cells"]:
            library.cell(cell)
        for corner in entry["corners"]:
            library.corner(corner)
        fallback = entry.get("fallback")
        if fallback is not None:
            _check_keys(fallback, {"cells", "corners"}, f"{path} set {name} fallback")
            for key in ("cells", "corners"):
                stray = sorted(set(fallback.get(key, [])) - set(entry[key]))
                if not fallback.get(key) or stray:
                    raise ConfigError(f"{path} set {name} fallback: {key} must be some of the set's, not {stray}")
        for pair in entry.get("compare", []):
            if len(pair) != 2 or pair[0] == pair[1] or not set(pair) <= set(entry["corners"]):
                raise ConfigError(f"{path} set {name} compare: {pair} is not two of the set's corners")
        series = entry.get("trend", [])
        if series and (len(series) < 3 or len(set(series)) != len(series) or not set(series) <= set(entry["corners"])):
            raise ConfigError(f"{path} set {name} trend: {series} is not three or more of the set's corners")
        for corner in entry.get("generate", []):
            library.corner(corner)
        if len(set(entry.get("generate", []))) != len(entry.get("generate", [])):
            raise ConfigError(f"{path} set {name} generate: a corner is listed twice")
        library.sets[name] = entry

    for entry in data.get("grid", []):
        _check_keys(entry, GRID_KEYS, f"{path} grid")
        library.cell(entry["cell"])
        where = f"{path} grid {entry['cell']}/{entry.get('arc')}"
        if not isinstance(entry.get("arc"), str) or not entry["arc"]:
            raise ConfigError(f"{where}: no arc")
        key = (entry["cell"], entry["arc"])
        if key in library.grids:
            raise ConfigError(f"{where}: listed twice")
        slews, loads = tuple(entry["slews"]), tuple(entry["loads"])
        for name, axis in (("slews", slews), ("loads", loads)):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise ConfigError(f"{where}: {name} must increase")
        library.grids[key] = (slews, loads)
        library.grid_runs[key] = entry.get("run")
        for miss in entry.get("left_out", []):
            _check_keys(miss, LEFT_KEYS, f"{where} left_out")
            library.corner(miss["corner"])
            reason = f"grid misses the unseen-point bound by {miss['error']} after refinement"
            library.left_out.setdefault((entry["cell"], miss["corner"]), {})[entry["arc"]] = reason

    for entry in data.get("generated_miss", []):
        _check_keys(entry, MISS_KEYS, f"{path} generated_miss")
        missing = sorted(MISS_KEYS - set(entry))
        if missing:
            raise ConfigError(f"{path} generated_miss: no {', '.join(missing)}")
        library.cell(entry["cell"])
        if entry["corner"] not in library.set(entry["set"]).get("generate", []):
            raise ConfigError(f"{path} generated_miss: set {entry['set']} does not generate {entry['corner']}")
        misses = library.generated_misses.setdefault((entry["set"], entry["cell"], entry["corner"]), {})
        if entry["arc"] in misses:
            raise ConfigError(f"{path} generated_miss: {entry['cell']} {entry['arc']} at {entry['corner']} "
                              f"is listed twice in set {entry['set']}")
        misses[entry["arc"]] = (f"generation misses the unseen-point bound by {entry['error']} "
                                f"(run {entry['run']})")

    library.capacitance = conditions(data.get("capacitance"), path)
    library.release = release(data.get("disable"), path)
    library.average = average(data.get("average"), path)
    library.edge, library.edge_run = input_edge(data.get("edge"), path)

    refine = data.get("refine", {})
    _check_keys(refine, REFINE_KEYS, f"{path} refine")
    for corner in refine.get("corners", []):
        library.corner(corner)
    if not isinstance(refine.get("disable_every_corner", False), bool):
        raise ConfigError(f"{path} refine: disable_every_corner must be true or false")
    library.refine = refine

    for corner, rate in data.get("rates", {}).items():
        library.corner(corner)
        if not isinstance(rate, (int, float)) or rate <= 0:
            raise ConfigError(f"{path} rates: {corner} is not a positive number of seconds")
        library.rates[corner] = float(rate)

    if library.template not in library.corners:
        raise ConfigError(f"{path}: template corner {library.template} is not listed")
    return library
