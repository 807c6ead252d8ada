# ----------------------------------------------------------------------
# test_sides_record.py
# Reading the side-state record of a written library
# ----------------------------------------------------------------------

import json

import pytest

from plinth.datasheet.sides import SidesError, arc_winners, parse_winner, read_sides

ENTRY  = {"pin": "Y", "related_pin": "B", "timing_type": "combinational", "when": "",
          "winners": {"cell_fall": [["A, B fall", "!A, B rise"]]}}
RECORD = {"sg13g2_xnor2_1": [ENTRY, dict(ENTRY, when="A", winners={"cell_fall": [["A, B fall"] * 2]})]}


def test_record_is_read(tmp_path):
    path = tmp_path / "case.sides.json"
    path.write_text(json.dumps(RECORD))
    assert read_sides(path) == RECORD


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("{", "not JSON"), ("[]", "not a sides record")])
def test_missing_or_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "case.sides.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SidesError, match=message):
        read_sides(path)


def test_default_and_when_arcs_are_told_apart():
    assert arc_winners(RECORD, "sg13g2_xnor2_1", "Y", "B", "combinational", "", "cell_fall") == \
        [["A, B fall", "!A, B rise"]]
    assert arc_winners(RECORD, "sg13g2_xnor2_1", "Y", "B", "combinational", "A", "cell_fall") == \
        [["A, B fall", "A, B fall"]]


@pytest.mark.parametrize("record, table, message", [
    ({}, "cell_fall", "no entry for sg13g2_xnor2_1 B -> Y"),
    ({"sg13g2_xnor2_1": [ENTRY, ENTRY]}, "cell_fall", "2 entry for sg13g2_xnor2_1"),
    (RECORD, "cell_rise", "has no cell_rise entry"),
])
def test_arc_without_one_entry_or_table_fails(record, table, message):
    with pytest.raises(SidesError, match=message):
        arc_winners(record, "sg13g2_xnor2_1", "Y", "B", "combinational", "", table)


@pytest.mark.parametrize("label, found", [("A&!C, B rise", ({"A": 1, "C": 0}, "rise")),
                                          ("!C&A, B fall", ({"C": 0, "A": 1}, "fall")),
                                          ("-, B fall", ({}, "fall"))])
def test_winner_labels(label, found):
    assert parse_winner(label, "B") == found


@pytest.mark.parametrize("label, message", [("A B rise", "not 'state, pin edge'"), ("A, B up", "not 'state"),
                                            (None, "not 'state"), ("A, C rise", "not an edge of B"),
                                            ("A&A, B rise", "not a state"), ("A&!, B rise", "not a state")])
def test_garbled_winner_fails(label, message):
    with pytest.raises(SidesError, match=message):
        parse_winner(label, "B")
