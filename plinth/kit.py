# ----------------------------------------------------------------------
# kit.py
# Kit facts: models, set-up, netlists, shipped Liberty
# ----------------------------------------------------------------------

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path}: kit {KIT} not found under PDK_ROOT")
    return path


# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------

def spiceinit():
    path = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path}: no .spiceinit")
    return path


def netlist():
    path = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise KitError(f"{path}: no cell netlist")
    return path


def shipped_liberty(corner):
    path = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise KitError(f"{path}: the kit ships no Liberty for {corner}")
    return path


# ----------------------------------------------------------------------
# Simulator environment
# ----------------------------------------------------------------------

def environment():
    # The machine sets PDK to another kit, so every ngspice run gets its own.
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["PDK"]      = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


# ----------------------------------------------------------------------
# Cell netlists
# ----------------------------------------------------------------------

def subckt(cell):
    """Ports and device lines of one cell in the kit netlist."""
    ports, devices, inside = None, [], False
    for line in netlist().read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower() == ".ends":
            return ports, devices
        if inside and not line.startswith("*"):
            devices.append(line)
    raise KitError(f"{cell}: not in {netlist()}")
