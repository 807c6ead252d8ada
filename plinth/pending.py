# ----------------------------------------------------------------------
# pending.py
# The pending list and its gate on accuracy rows
# ----------------------------------------------------------------------

import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# Accuracy checks never stand on the list (specification, section 7). A
# project accuracy check may stand only as a part not built, while the
# module that would hold it does not exist.
SIGNOFF_ACCURACY = ("reference", "arcs")
PROJECT_ACCURACY = {"generated": "plinth/products/generate.py", "paths": "plinth/datasheet/paths.py"}
STAND_INS = {"plinth": "plinth.cli", "pytest": "pytest"}
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./~-]+){1,2}$")
STAND_IN = re.compile(r"stand-in:\s*`([^`]+)`")


class PendingError(Exception):
    pass


@dataclass
class Row:
    line:   int
    key:    str
    reason: str

    @property
    def parts(self):
        return self.key.split(":")

    @property
    def project(self):
        return self.parts[0] == "plinth"

    @property
    def tool(self):
        return self.reason.startswith("tool:")

    def accuracy(self, root):
        """True where the row would excuse an accuracy check."""
        if self.project:
            check = self.parts[1]
            if check not in PROJECT_ACCURACY:
                return False
            built = (Path(root) / PROJECT_ACCURACY[check]).exists()
            return built or len(self.parts) > 2 or not self.reason.startswith("not built")
        return len(self.parts) > 1 and self.parts[1] in SIGNOFF_ACCURACY


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(None, 1)
        if len(words) < 2 or not KEY.match(words[0]):
            raise PendingError(f"{path}:{number}: not a row (KEY and reason): {stripped!r}")
        rows.append(Row(line=number, key=words[0], reason=words[1].strip()))
    keys = [row.key for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path}: repeated keys {', '.join(repeated)}")
    return rows


def stand_in(row, root, done=None):
    """Run the own check named in a 'tool:' row; it must name one and pass.

    A command already run for another row of the same list is not run again.
    """
    match = STAND_IN.search(row.reason)
    if not match:
        return False, "names no stand-in check (stand-in: `COMMAND`)"
    if done is not None and match.group(1) in done:
        return done[match.group(1)]
    found = _stand_in(match.group(1), root)
    if done is not None:
        done[match.group(1)] = found
    return found


def _stand_in(command, root):
    words = shlex.split(command)
    if not words or words[0] not in STAND_INS:
        return False, f"stand-in `{command}` is not a plinth or pytest check"
    # both run in this interpreter, so a stand-in needs nothing on PATH
    words = [sys.executable, "-m", STAND_INS[words[0]]] + words[1:]
    try:
        completed = subprocess.run(words, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        return False, f"stand-in `{command}` could not start"
    if completed.returncode != 0:
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-3:]
        return False, f"stand-in `{command}` failed: {' / '.join(tail)}"
    return True, f"stand-in `{command}` passed"


def gate(path, root):
    """Problems that fail CI: accuracy rows, and tool rows whose stand-in fails."""
    problems, done = [], {}
    for row in read(path):
        if row.tool:
            passed, text = stand_in(row, root, done)
            if not passed:
                problems.append(f"line {row.line}: {row.key}: tool row {text}")
        elif row.accuracy(root):
            problems.append(f"line {row.line}: {row.key}: an accuracy check may not stand on the list")
    return problems


# ----------------------------------------------------------------------
# Blocks of rows that a command writes
# ----------------------------------------------------------------------

def replace_block(path, title, key, after, rows, note):
    """Replace the titled block of rows whose keys start with key; no rows, no block."""
    lines = Path(path).read_text().splitlines()
    kept, skipping = [], False
    for line in lines:
        if line == title:
            skipping = True
            continue
        if skipping and (not line.strip() or line.startswith("# ----")):
            skipping = False
        if skipping or line.startswith(key):
            continue
        kept.append(line)
    if rows:
        block = [title, note] + rows + [""]
        where = next((i for i, line in enumerate(kept) if line.startswith(after)), len(kept))
        kept[where:where] = block

    # one blank line between blocks, wherever a block went
    tidy = [line for i, line in enumerate(kept) if line.strip() or (i > 0 and kept[i - 1].strip())]
    while tidy and not tidy[-1].strip():
        tidy.pop()
    Path(path).write_text("\n".join(tidy) + "\n")
