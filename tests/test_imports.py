# ----------------------------------------------------------------------
# test_imports.py
# Module imports: no circle, no check imports the sheet run
# ----------------------------------------------------------------------

import ast
import subprocess
import sys

import pytest

from plinth.config import ROOT

PACKAGE = ROOT / "plinth"
SHEET   = "plinth.sheet"

# checks and reports that the sheet run calls, and which must not call it
CHECKS  = ["plinth.report", "plinth.studies.pincheck", "plinth.studies.recheck", "plinth.studies.histogram",
           "plinth.datasheet.paths", "plinth.datasheet.playback", "plinth.datasheet.sdf",
           "plinth.datasheet.verilog", "plinth.products.corner_check", "plinth.products.inversion"]


def module_name(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules():
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imported(name, path, known):
    """Package modules that a module imports at its top level."""
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.parse(path.read_text(), str(path)).body:
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name in known}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")
                anchor = anchor[:len(anchor) - node.level + 1]
                base = ".".join(anchor + ([node.module] if node.module else []))
            for alias in node.names:
                child = f"{base}.{alias.name}"
                if child in known:
                    found.add(child)
                elif base in known:
                    found.add(base)
    return found - {name}


def graph():
    known = modules()
    return {name: imported(name, path, known) for name, path in known.items()}


def circles(edges):
    """Every circle of a graph, each as its modules from the least name."""
    found, done = set(), set()

    def visit(node, trail):
        if node in trail:
            circle = trail[trail.index(node):]
            start = circle.index(min(circle))
            found.add(tuple(circle[start:] + circle[:start]))
            return
        if node in done:
            return
        for child in sorted(edges.get(node, ())):
            visit(child, trail + [node])
        done.add(node)

    for node in sorted(edges):
        visit(node, [])
    return sorted(found)


# ----------------------------------------------------------------------
# Cases of the finder
# ----------------------------------------------------------------------

def test_circle_of_three_is_found():
    assert circles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == [("a", "b", "c")]


def test_graph_without_a_circle_has_none():
    assert circles({"a": {"b", "c"}, "b": {"c"}, "c": set()}) == []


def test_relative_import_is_resolved(tmp_path):
    path = tmp_path / "pincheck.py"
    path.write_text("from ..folders import RUNS\nfrom .. import config\nfrom .capstudy import short\n")
    known = {"plinth.folders", "plinth.config", "plinth.studies.capstudy"}
    assert imported("plinth.studies.pincheck", path, known) == known


def test_garbled_module_fails(tmp_path):
    path = tmp_path / "broken.py"
    path.write_text("from .. import (\n")
    with pytest.raises(SyntaxError):
        imported("plinth.studies.broken", path, set())


# ----------------------------------------------------------------------
# The package
# ----------------------------------------------------------------------

def test_package_has_no_import_circle():
    edges = graph()
    assert SHEET in edges and "plinth.folders" in edges["plinth.studies.pincheck"]
    assert circles(edges) == []


@pytest.mark.parametrize("check", CHECKS)
def test_check_does_not_import_the_sheet_run(check):
    done = subprocess.run([sys.executable, "-c", f"import sys, {check}; print({SHEET!r} in sys.modules)"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "False"
