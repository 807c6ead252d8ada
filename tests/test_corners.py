# ----------------------------------------------------------------------
# test_corners.py
# One committed grid shared by every corner of a run
# ----------------------------------------------------------------------

import pytest

from plinth import config, folders, kit, sheet
from plinth.liberty.reader import read_template

CELL    = "sg13g2_inv_1"
CORNERS = ("fast_1p65V_m40C", "slow_1p08V_125C")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("sheets")
    library = config.load()
    corners = [library.corner(name) for name in CORNERS]
    cache = {}
    base = read_template(kit.shipped_liberty(library.template))
    cache[library.template] = base
    templates = {c.name: folders.corner_template(library, c, cache) for c in corners}
    plans, _ = sheet.plan(library, [CELL], base)
    run = folders.run_name("corners-test")
    _, points = sheet.characterise(plans, corners, templates, library.capacitance, run, 2, out,
                                     library.release)
    paths = {}
    for corner in corners:
        path, cells, left_out = sheet.write_corner(corner, templates[corner.name], plans, points, run, out)
        assert cells == [CELL] and not left_out
        paths[corner.name] = path
    return library, {name: read_template(path).cell(CELL) for name, path in paths.items()}, points


def vectors(cell):
    found = {}
    for pin in cell.outputs():
        for timing in pin.timing:
            for name, table in timing.tables.items():
                found[(pin.name, timing.related_pin, name)] = (tuple(table.index_1), tuple(table.index_2))
    return found


def test_two_corners_share_every_slew_and_load(written):
    library, cells, _ = written
    first, second = (vectors(cells[name]) for name in CORNERS)
    assert first and first == second
    slews, loads = library.grids[(CELL, "A-Y")]
    assert set(first.values()) == {(tuple(slews), tuple(loads))}


def test_two_corners_differ_in_their_values(written):
    _, _, points = written
    fast, slow = (points[(name, CELL)]["pins"][0]["states"][0]["tables"]["cell_rise"] for name in CORNERS)
    assert fast[0][0] < slow[0][0] and fast[-1][-1] < slow[-1][-1]
