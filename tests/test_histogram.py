# ----------------------------------------------------------------------
# test_histogram.py
# Arc classes and figures of the kit error histograms
# ----------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

from plinth.studies.histogram import (AGREEMENT, COLUMNS, HistogramError, class_figures, classify,
                                      corner_histogram, overall_median, read_reference, section, senses)

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

def write_reference(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return path


@pytest.fixture
def mixed_library(tmp_path):
    """small.lib with the B arc of case_nor2 made non_unate."""
    text = (CASES / "small.lib").read_text()
    head, marker, tail = text.partition('related_pin : "B";')
    tail = tail.replace("timing_sense : negative_unate;", "timing_sense : non_unate;", 1)
    path = tmp_path / "mixed.lib"
    path.write_text(head + marker + tail)
    return path


NON_UNATE = ("case_nor2", "B-Y", "combinational", "cell_rise", "0", "110.0", "100.0")
NEGATIVE  = ("case_nor2", "A-Y", "combinational", "cell_fall", "0", "95.0", "100.0")
WHEN      = ("case_nor2", "A-Y@!B", "combinational", "rise_transition", "0", "102.0", "100.0")


# ----------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [(NON_UNATE, NEGATIVE), (NEGATIVE, NON_UNATE)])
def test_non_unate_and_negative_arcs_keep_their_classes_in_both_orders(tmp_path, mixed_library, order):
    reference = write_reference(tmp_path / "reference.csv", order)
    entries = classify(read_reference(reference), senses(mixed_library))
    classes = {entry.arc: entry.klass for entry in entries}
    assert classes == {"B-Y": "combinational non-unate", "A-Y": "combinational negative"}


def test_when_arc_is_matched_by_its_condition(tmp_path, mixed_library):
    reference = write_reference(tmp_path / "reference.csv", [WHEN])
    (entry,) = classify(read_reference(reference), senses(mixed_library))
    assert entry.klass == "combinational negative"
    assert entry.error_pct == pytest.approx(2.0)


def test_three_state_arcs_take_enable_and_disable_classes(tmp_path):
    rows = [("case_ebufn", "TE_B-Z", "three_state_enable", "cell_rise", "0", "50.0", "40.0"),
            ("case_ebufn", "TE_B-Z", "three_state_disable", "cell_fall", "0", "30.0", "40.0"),
            ("case_ebufn", "A-Z", "combinational", "fall_transition", "0", "41.0", "40.0")]
    reference = write_reference(tmp_path / "reference.csv", rows)
    entries = classify(read_reference(reference), senses(CASES / "ebufn.lib"))
    assert [entry.klass for entry in entries] == ["three-state enable", "three-state disable",
                                                  "combinational positive"]


def test_arc_missing_from_the_library_fails(tmp_path, mixed_library):
    row = ("case_nor2", "C-Y", "combinational", "cell_rise", "0", "110.0", "100.0")
    reference = write_reference(tmp_path / "reference.csv", [row])
    with pytest.raises(HistogramError, match="0 timing groups"):
        classify(read_reference(reference), senses(mixed_library))


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_class_figures_split_delay_and_transition(tmp_path, mixed_library):
    rows = [NON_UNATE, NEGATIVE, WHEN,
            ("case_nor2", "A-Y", "combinational", "cell_rise", "1", "88.0", "100.0")]
    reference = write_reference(tmp_path / "reference.csv", rows)
    figures = class_figures(classify(read_reference(reference), senses(mixed_library)))
    assert figures[("combinational negative", "delay")] == (2, pytest.approx(8.5))
    assert figures[("combinational negative", "transition")] == (1, pytest.approx(2.0))
    assert figures[("combinational non-unate", "delay")] == (1, pytest.approx(10.0))
    assert figures[("three-state enable", "delay")] == (0, None)


def test_overall_median_is_of_absolute_errors(tmp_path, mixed_library):
    rows = [NON_UNATE, NEGATIVE, WHEN]
    reference = write_reference(tmp_path / "reference.csv", rows)
    entries = classify(read_reference(reference), senses(mixed_library))
    assert overall_median(entries) == pytest.approx(5.0)


def test_histogram_is_drawn(tmp_path, mixed_library):
    reference = write_reference(tmp_path / "reference.csv", [NON_UNATE, NEGATIVE])
    png = tmp_path / "histogram.png"
    corner_histogram(reference, mixed_library, "typ_1p20V_25C", png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_reference_fails(tmp_path):
    with pytest.raises(HistogramError, match="no reference table"):
        read_reference(tmp_path / "reference.typ_1p20V_25C.csv")


def test_empty_reference_fails(tmp_path):
    reference = write_reference(tmp_path / "reference.csv", [])
    with pytest.raises(HistogramError, match="no entries"):
        read_reference(reference)


def test_reference_without_header_fails(tmp_path):
    reference = tmp_path / "reference.csv"
    reference.write_text("")
    with pytest.raises(HistogramError, match="columns"):
        read_reference(reference)


def test_garbled_value_fails(tmp_path):
    row = ("case_nor2", "A-Y", "combinational", "cell_fall", "0", "fast", "100.0")
    reference = write_reference(tmp_path / "reference.csv", [row])
    with pytest.raises(HistogramError, match="not a number"):
        read_reference(reference)


def test_unknown_sense_fails(tmp_path, mixed_library):
    text = mixed_library.read_text().replace("non_unate", "sideways_unate")
    mixed_library.write_text(text)
    reference = write_reference(tmp_path / "reference.csv", [NON_UNATE])
    with pytest.raises(HistogramError, match="timing_sense"):
        classify(read_reference(reference), senses(mixed_library))


# ----------------------------------------------------------------------
# Report section
# ----------------------------------------------------------------------

def report_section(tmp_path, library, figure):
    models = tmp_path / "signoff" / "models"
    models.mkdir(parents=True)
    write_reference(models / "reference.typ_1p20V_25C.csv", [NON_UNATE, NEGATIVE, WHEN])
    figures = {} if figure is None else {"kit_median_error_typ_1p20V_25C_plain_pct": figure}
    return section(5, ["typ_1p20V_25C"], tmp_path / "signoff", {"typ_1p20V_25C": library}, tmp_path, figures)


@pytest.mark.parametrize("figure", [5.0, 5.0 + AGREEMENT * 0.9, 5.0 - AGREEMENT * 0.9])
def test_section_agrees_with_signoff_median(tmp_path, mixed_library, figure):
    lines = report_section(tmp_path, mixed_library, figure)
    assert lines[0] == "## 5. Kit error per arc class"
    assert "| typ_1p20V_25C | combinational negative | 1 | 5.00 | 1 | 2.00 |" in lines
    assert "| typ_1p20V_25C | three-state disable | 0 | no entry | 0 | no entry |" in lines
    assert any("plinth:histogram-disable" in line for line in lines)
    assert (tmp_path / "histogram-typ_1p20V_25C.png").is_file()


@pytest.mark.parametrize("figure", [5.0 + AGREEMENT * 1.1, 5.0 - AGREEMENT * 1.1, 10.0])
def test_section_fails_where_signoff_median_disagrees(tmp_path, mixed_library, figure):
    with pytest.raises(HistogramError, match="disagrees"):
        report_section(tmp_path, mixed_library, figure)


def test_section_fails_without_signoff_figure(tmp_path, mixed_library):
    with pytest.raises(HistogramError, match="no figure"):
        report_section(tmp_path, mixed_library, None)
