# ----------------------------------------------------------------------
# test_pending.py
# Pending list reading and its gate on accuracy rows
# ----------------------------------------------------------------------

import subprocess

import pytest

from plinth.config import ROOT
from plinth.pending import PendingError, gate, read

PART_ROWS = """\
# comment lines and blank lines are skipped

sg13g2:liberty:typ_1p50V_25C/present   corner not characterised yet
plinth:compare                         not built: comparison report
plinth:paths                           not built: timed paths
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def test_rows_are_read(tmp_path):
    rows = read(write(tmp_path, PART_ROWS))
    assert [r.key for r in rows] == ["sg13g2:liberty:typ_1p50V_25C/present", "plinth:compare", "plinth:paths"]
    assert rows[1].reason == "not built: comparison report"


def test_item_with_an_arc_sense_is_read(tmp_path):
    (row,) = read(write(tmp_path, "sg13g2:arcs:cell/typ_1p20V_25C/delay/TE_B-Z~neg/rise   tool: reason\n"))
    assert row.parts[2] == "cell/typ_1p20V_25C/delay/TE_B-Z~neg/rise"


@pytest.mark.parametrize("text", ["plinth:compare\n", "no key here at all\n", "plinth compare reason\n",
                                  "a:b:c:d too many fields\n", "a~b:arcs reason in the name part\n"])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(PendingError, match="not a row"):
        read(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        read(tmp_path / "pending")


def test_repeated_key_fails(tmp_path):
    with pytest.raises(PendingError, match="repeated"):
        read(write(tmp_path, "plinth:compare a\nplinth:compare b\n"))


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------

def test_part_rows_pass(tmp_path):
    assert gate(write(tmp_path, PART_ROWS), tmp_path) == []


@pytest.mark.parametrize("row", [
    "sg13g2:reference:typ_1p20V_25C   median 26 %",
    "sg13g2:arcs                       between points",
    "sg13g2-full:arcs:sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise   6 % off",
    "plinth:paths:typ_1p20V_25C        path 3 is 11 % off",
    "plinth:generated:typ_1p20V_105C   7 % off",
    "plinth:generated                  built, but typ_1p20V_105C misses",
])
def test_accuracy_row_fails(tmp_path, row):
    problems = gate(write(tmp_path, PART_ROWS + row + "\n"), tmp_path)
    assert len(problems) == 1 and "accuracy check" in problems[0]


@pytest.mark.parametrize("module, row", [
    ("plinth/datasheet/paths.py",   "plinth:paths        not built: timed paths"),
    ("plinth/products/generate.py", "plinth:generated    not built: generated-corner check"),
])
def test_part_row_of_a_built_accuracy_check_fails(tmp_path, module, row):
    (tmp_path / module).parent.mkdir(parents=True)
    (tmp_path / module).write_text("")
    problems = gate(write(tmp_path, row + "\n"), tmp_path)
    assert len(problems) == 1 and row.split()[0] in problems[0]


def test_timed_paths_row_is_refused_in_this_project(tmp_path):
    problems = gate(write(tmp_path, "plinth:paths   not built: timed paths\n"), ROOT)
    assert len(problems) == 1 and "accuracy check" in problems[0]


PASSING = "tests/test_case.py::test_passes"
FAILING = "tests/test_case.py::test_fails"


def stand_in_case(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_case.py").write_text(
        "def test_passes():\n    assert True\n\n\ndef test_fails():\n    assert False\n")


def test_tool_row_with_passing_stand_in(tmp_path):
    stand_in_case(tmp_path)
    row = f"sg13g2:arcs:x   tool: signoff loads the bare index; stand-in: `pytest -q {PASSING}`\n"
    assert gate(write(tmp_path, row), tmp_path) == []


def test_tool_row_with_failing_stand_in(tmp_path):
    stand_in_case(tmp_path)
    row = f"sg13g2:arcs:x   tool: signoff loads the bare index; stand-in: `pytest -q {FAILING}`\n"
    problems = gate(write(tmp_path, row), tmp_path)
    assert len(problems) == 1 and "failed" in problems[0]


def test_stand_in_shared_by_two_rows_runs_once(tmp_path, monkeypatch):
    stand_in_case(tmp_path)
    calls = []
    real = subprocess.run
    monkeypatch.setattr(subprocess, "run", lambda words, **kwargs: calls.append(words) or real(words, **kwargs))
    rows = (f"sg13g2:arcs:x   tool: signoff loads the bare index; stand-in: `pytest -q {PASSING}`\n"
            f"sg13g2:arcs:y   tool: signoff loads the bare index; stand-in: `pytest -q {PASSING}`\n"
            f"sg13g2:arcs:z   tool: signoff loads the bare index; stand-in: `pytest -q {FAILING}`\n")
    problems = gate(write(tmp_path, rows), tmp_path)
    assert len(calls) == 2
    assert len(problems) == 1 and problems[0].startswith("line 3: sg13g2:arcs:z")


def test_failing_stand_in_shared_by_two_rows_fails_both(tmp_path):
    stand_in_case(tmp_path)
    rows = (f"sg13g2:arcs:x   tool: signoff loads the bare index; stand-in: `pytest -q {FAILING}`\n"
            f"sg13g2:arcs:y   tool: signoff loads the bare index; stand-in: `pytest -q {FAILING}`\n")
    problems = gate(write(tmp_path, rows), tmp_path)
    assert len(problems) == 2


def test_tool_row_with_a_foreign_stand_in_fails(tmp_path):
    row = "sg13g2:arcs:x   tool: signoff loads the bare index; stand-in: `true`\n"
    problems = gate(write(tmp_path, row), tmp_path)
    assert len(problems) == 1 and "not a plinth or pytest check" in problems[0]


def test_tool_row_without_stand_in_fails(tmp_path):
    problems = gate(write(tmp_path, "sg13g2:arcs:x   tool: signoff is wrong here\n"), tmp_path)
    assert len(problems) == 1 and "names no stand-in" in problems[0]
