# ----------------------------------------------------------------------
# test_quiet_path.py
# Whole-design paths from a quiet input against OpenSTA
# ----------------------------------------------------------------------

import pytest

from plinth.config import ROOT
from plinth.datasheet import map as mapping
from plinth.datasheet.netlist import read_mapped
from plinth.datasheet.path_report import PathError
from plinth.datasheet.paths import LIMIT, held_path

SAMPLES = ROOT / "samples"

# Each row is one path of the sample design as mapped to a committed
# sample library. The start sits at its level from the DC operating point
# and moves once as a straight ramp of the sdc's input transition; the
# inputs named are held high and every other input low. The first row
# is the one that missed by 11 % while the tables took straight ramps.
ROWS = [
    # corner             start    edge    end        edge    held high
    ("slow_1p08V_125C",  "b[3]",  "fall", "eq",      "rise", ("oe",)),
    ("slow_1p08V_125C",  "a[1]",  "fall", "bus_out", "fall", ("oe",)),
    ("slow_1p08V_125C",  "a[0]",  "fall", "eq",      "rise", ("oe",)),
    ("typ_1p20V_25C",    "b[3]",  "fall", "eq",      "rise", ("oe",)),
]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The sample design mapped to each corner's sample library, once."""
    found = {}

    def get(corner):
        if corner not in found:
            library = SAMPLES / f"sg13g2_stdcell_{corner}.lib"
            folder = tmp_path_factory.mktemp(f"map-{corner}")
            found[corner] = (library, mapping.map_design(library, folder).netlist)
        return found[corner]

    return get


def levels(netlist_path, start, high):
    ports = read_mapped(netlist_path).ports
    return {port: int(port in high) for port, kind in ports.items() if kind == "input" and port != start}


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner, start, start_edge, end, end_edge, high", ROWS,
                         ids=[f"{row[0]}-{row[1]}-{row[3]}" for row in ROWS])
def test_path_from_a_quiet_input_within_the_limit(mapped, tmp_path, corner, start, start_edge, end, end_edge, high):
    library, netlist = mapped(corner)
    held = levels(netlist, start, high)
    found = held_path(library, netlist, corner, start, start_edge, end, end_edge, held, tmp_path)
    print(f"{corner} {found.path.label()}: OpenSTA {found.path.arrival * 1e3:.1f} ps, "
          f"SPICE {found.spice * 1e3:.1f} ps, error {100 * found.error:+.2f} %")
    assert found.path.label() == f"{start} {start_edge} to {end} {end_edge}"
    assert abs(found.error) <= LIMIT


# ----------------------------------------------------------------------
# Garbled requests
# ----------------------------------------------------------------------

def test_an_input_without_a_level_fails(mapped, tmp_path):
    library, netlist = mapped("typ_1p20V_25C")
    held = levels(netlist, "b[3]", ("oe",))
    del held["sel"]
    with pytest.raises(PathError, match=r"missing \['sel'\]"):
        held_path(library, netlist, "typ_1p20V_25C", "b[3]", "fall", "eq", "rise", held, tmp_path)


def test_a_level_that_is_not_a_rail_fails(mapped, tmp_path):
    library, netlist = mapped("typ_1p20V_25C")
    held = levels(netlist, "b[3]", ("oe",))
    held["oe"] = 2
    with pytest.raises(PathError, match="must be 0 or 1"):
        held_path(library, netlist, "typ_1p20V_25C", "b[3]", "fall", "eq", "rise", held, tmp_path)


def test_an_end_that_is_not_an_output_fails(mapped, tmp_path):
    library, netlist = mapped("typ_1p20V_25C")
    held = levels(netlist, "b[3]", ("oe",))
    with pytest.raises(PathError, match="not an output port"):
        held_path(library, netlist, "typ_1p20V_25C", "b[3]", "fall", "sel", "rise", held, tmp_path)


def test_a_path_that_the_levels_block_fails(mapped, tmp_path):
    # with a[0] high and b[0] low, eq stays low whatever b[3] does
    library, netlist = mapped("typ_1p20V_25C")
    held = levels(netlist, "b[3]", ("oe", "a[0]"))
    with pytest.raises(PathError):
        held_path(library, netlist, "typ_1p20V_25C", "b[3]", "fall", "eq", "rise", held, tmp_path)
