# ----------------------------------------------------------------------
# test_citations.py
# Every run the documents name has a committed record
# ----------------------------------------------------------------------

import re
import subprocess

import pytest

from plinth.config import ROOT

RUN       = re.compile(r"\b20\d{6}T\d{6}Z(?:-[a-z0-9]+)*")
DOCUMENTS = ("README.md", "doc/*.rst")
RECORDS   = ("reports/*.md", "signoff/pending", "sheets/sg13g2.toml", "samples/*.lib")

# Runs whose record lies only in the repository's history
HISTORY   = {"20261220T231039Z-refine": "its report Grid refinement was replaced by those of later refine runs"}


def committed(patterns):
    done = subprocess.run(["git", "ls-files", "--", *patterns], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git ls-files failed: {done.stderr.strip()}")
    return [ROOT / name for name in done.stdout.split()]


def runs_named(paths):
    """Each run named in the files, with the first file and line that names it."""
    found = {}
    for path in paths:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            for run in RUN.findall(line):
                found.setdefault(run, f"{path.name}:{number}")
    return found


def unrecorded(cited, recorded, history=HISTORY):
    """Citations whose run has neither a committed record nor a record in history."""
    return {run: where for run, where in sorted(cited.items()) if run not in recorded and run not in history}


# ----------------------------------------------------------------------
# Cases of the finder
# ----------------------------------------------------------------------

def test_run_with_a_record_passes_and_one_without_fails():
    cited = {"20261221T142412Z-ci": "README.md:65", "20261221T132404Z-pincap": "README.md:63"}
    assert unrecorded(cited, {"20261221T142412Z-ci"}, {}) == {"20261221T132404Z-pincap": "README.md:63"}


def test_run_of_the_history_list_passes():
    assert unrecorded({"20261220T231039Z-refine": "doc/design_review.rst:209"}, set()) == {}


def test_run_names_are_read_whole(tmp_path):
    path = tmp_path / "note.md"
    path.write_text("Title\nrun 20261221T141643Z-full-recheck and (run 20261221T144344Z-pincap).\n")
    assert runs_named([path]) == {"20261221T141643Z-full-recheck": "note.md:2", "20261221T144344Z-pincap": "note.md:2"}


def test_missing_document_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs_named([tmp_path / "none.md"])


# ----------------------------------------------------------------------
# The documents
# ----------------------------------------------------------------------

def test_every_cited_run_has_a_record():
    documents, records = committed(DOCUMENTS), committed(RECORDS)
    assert documents and records
    cited = runs_named(documents)
    assert cited, "the documents name no run"
    assert unrecorded(cited, set(runs_named(records))) == {}


def test_history_list_holds_no_run_recorded_now():
    assert not set(HISTORY) & set(runs_named(committed(RECORDS)))
