# ----------------------------------------------------------------------
# folders.py
# Build folders, run names and header templates
# ----------------------------------------------------------------------

import itertools
from datetime import datetime, timezone
from pathlib import Path

from . import config, kit
from .liberty.reader import read_template

BUILD  = config.ROOT / "build"
SHEETS = BUILD / "sheets"
RUNS   = BUILD / "runs"


def run_name(set_name, runs=None):
    """A new run's name, whose folder it claims.

    Two runs started within one second would otherwise share a folder and
    its worker folders, so a name already taken gets a count.
    """
    runs = RUNS if runs is None else Path(runs)
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ") + f"-{set_name}"
    runs.mkdir(parents=True, exist_ok=True)
    for count in itertools.count(1):
        name = stamp if count == 1 else f"{stamp}-{count}"
        try:
            (runs / name).mkdir()
        except FileExistsError:
            continue
        return name


def corner_template(library, corner, cache):
    """Header template: the corner's own shipped file, else the library's."""
    source = corner.name if corner.shipped else library.template
    if source not in cache:
        cache[source] = read_template(kit.shipped_liberty(source))
    return cache[source]


def liberty_path(corner, out=SHEETS):
    return Path(out) / corner.name / f"sg13g2_stdcell_{corner.name}.lib"


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(config.ROOT) if path.is_relative_to(config.ROOT) else path)
