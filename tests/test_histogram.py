# ----------------------------------------------------------------------
# test_histogram.py
# Arc classes and figures of the kit error histograms
# ----------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

from plinth.studies.histogram import (AGREEMENT, COLUMNS, DISABLE, DISABLE_LABEL, Entry, HistogramError,
                                      class_figures, classify, compare_disable, corner_histogram,
                                      disable_figures, overall_median, read_reference, section, senses)

CASES   = Path(__file__).parent / "cases"
WRITTEN = CASES / "disable_written.lib"
KIT     = CASES / "disable_kit.lib"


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
    corner_histogram(reference, mixed_library, mixed_library, "typ_1p20V_25C", png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_histogram_with_disable_entries_is_drawn(tmp_path):
    reference = write_reference(tmp_path / "reference.csv", [COMBINATIONAL_RISE])
    png = tmp_path / "histogram.png"
    entries, disable = corner_histogram(reference, WRITTEN, KIT, "typ_1p20V_25C", png)
    assert len(entries) == 1 and len(disable.entries) == 24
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

def report_section(tmp_path, library, figure, kit=None):
    models = tmp_path / "signoff" / "models"
    models.mkdir(parents=True)
    write_reference(models / "reference.typ_1p20V_25C.csv", [NON_UNATE, NEGATIVE, WHEN])
    figures = {} if figure is None else {"kit_median_error_typ_1p20V_25C_plain_pct": figure}
    return section(5, ["typ_1p20V_25C"], tmp_path / "signoff", {"typ_1p20V_25C": library}, tmp_path, figures,
                   shipped=lambda corner: kit or library)


@pytest.mark.parametrize("figure", [5.0, 5.0 + AGREEMENT * 0.9, 5.0 - AGREEMENT * 0.9])
def test_section_agrees_with_signoff_median(tmp_path, mixed_library, figure):
    lines = report_section(tmp_path, mixed_library, figure)
    assert lines[0] == "## 5. Kit error per arc class"
    assert "| typ_1p20V_25C | combinational negative | 1 | 5.00 | 1 | 2.00 |" in lines
    assert f"| typ_1p20V_25C | {DISABLE_LABEL} | none | no entry | none | no entry |" in lines
    assert "At typ_1p20V_25C no written cell has a disable arc in the kit, so the disable class has no figure " \
           "there." in lines
    assert not any("plinth:histogram-disable" in line for line in lines)
    assert (tmp_path / "histogram-typ_1p20V_25C.png").is_file()


@pytest.mark.parametrize("figure", [5.0 + AGREEMENT * 1.1, 5.0 - AGREEMENT * 1.1, 10.0])
def test_section_fails_where_signoff_median_disagrees(tmp_path, mixed_library, figure):
    with pytest.raises(HistogramError, match="disagrees"):
        report_section(tmp_path, mixed_library, figure)


def test_section_fails_without_signoff_figure(tmp_path, mixed_library):
    with pytest.raises(HistogramError, match="no figure"):
        report_section(tmp_path, mixed_library, None)


def test_section_fails_without_the_kit_liberty(tmp_path, mixed_library, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    models = tmp_path / "signoff" / "models"
    models.mkdir(parents=True)
    write_reference(models / "reference.typ_1p20V_25C.csv", [NON_UNATE])
    with pytest.raises(HistogramError, match="PDK_ROOT"):
        section(5, ["typ_1p20V_25C"], tmp_path / "signoff", {"typ_1p20V_25C": mixed_library}, tmp_path,
                {"kit_median_error_typ_1p20V_25C_plain_pct": 10.0})


# ----------------------------------------------------------------------
# Disable class against the kit
# ----------------------------------------------------------------------
# disable_written.lib and disable_kit.lib: the kit's slew 0.6 and loads
# 0.05 and 0.052 lie off the written grid in its last interval of both
# axes, and the kit's last loads 0.118 and 0.12 lie past the written
# axis's end (0.084 and 0.086).

COMBINATIONAL_RISE = ("case_ebufn", "A-Z", "combinational", "cell_rise", "0 0", "41.0", "40.0")
COMBINATIONAL_FALL = ("case_ebufn", "A-Z", "combinational", "cell_fall", "0 1", "45.0", "50.0")


def disable_entry(table, error_pct):
    return Entry("case_ebufn", "TE_B-Z", table, DISABLE, 100.0 + error_pct, 100.0, (0.1, 0.01))


def point(entries, table, slew, load):
    (entry,) = [e for e in entries if e.table == table and e.point == (slew, load)]
    return entry


def test_disable_tables_are_looked_up_at_every_kit_point():
    comparison = compare_disable(WRITTEN, KIT)
    assert comparison.cells == ["case_ebufn"] and comparison.missing == []
    assert len(comparison.entries) == 4 * 2 * 3
    assert {e.klass for e in comparison.entries} == {DISABLE}
    assert {e.arc for e in comparison.entries} == {"TE_B-Z"}


def test_disable_lookup_off_the_grid_in_the_last_interval():
    # slew 0.6: u = (0.6 - 0.15) / 0.75 = 0.6; load 0.05: v = (0.05 - 0.016) / 0.068 = 0.5
    # 0.2 x 0.046 + 0.3 x 0.110 + 0.2 x 0.056 + 0.3 x 0.130 = 0.0924 ns against the kit's 0.088
    entry = point(compare_disable(WRITTEN, KIT).entries, "cell_rise", 0.6, 0.05)
    assert entry.own_ps == pytest.approx(92.4, rel=1e-12)
    assert entry.kit_ps == pytest.approx(88.0, rel=1e-12)
    assert entry.error_pct == pytest.approx(5.0, rel=1e-9)


def test_disable_lookup_on_the_fall_axis():
    # index_2 of cell_fall is its own: v = (0.052 - 0.018) / 0.068 = 0.5, 0.0462 ns against 0.042
    entry = point(compare_disable(WRITTEN, KIT).entries, "cell_fall", 0.6, 0.052)
    assert entry.own_ps == pytest.approx(46.2, rel=1e-12)
    assert entry.error_pct == pytest.approx(10.0, rel=1e-9)


def test_disable_load_past_the_written_axis_extrapolates_from_the_end_interval():
    # load 0.118: v = (0.118 - 0.016) / 0.068 = 1.5
    # -0.2 x 0.046 - 0.3 x 0.110 + 0.6 x 0.056 + 0.9 x 0.130 = 0.1084 ns against the kit's 0.090
    entries = compare_disable(WRITTEN, KIT).entries
    entry = point(entries, "cell_rise", 0.6, 0.118)
    assert entry.own_ps == pytest.approx(108.4, rel=1e-12)
    assert entry.error_pct == pytest.approx(100 * (108.4 / 90.0 - 1), rel=1e-9)
    # on the slew grid: -0.5 x 0.024 + 1.5 x 0.030 = 0.033 ns
    assert point(entries, "cell_rise", 0.02, 0.118).own_ps == pytest.approx(33.0, rel=1e-12)


def test_disable_transition_tables_are_compared_apart():
    entries = compare_disable(WRITTEN, KIT).entries
    assert point(entries, "rise_transition", 0.6, 0.05).own_ps == pytest.approx(92.4, rel=1e-12)
    assert point(entries, "fall_transition", 0.6, 0.007).error_pct == pytest.approx(-5.0, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_disable_median_and_worst_in_both_orders(reverse):
    entries = [disable_entry("cell_rise", 30.0), disable_entry("cell_fall", -40.0),
               disable_entry("rise_transition", 5.0),
               Entry("case_ebufn", "A-Z", "cell_rise", "combinational positive", 200.0, 100.0)]
    if reverse:
        entries.reverse()
    count, median, worst = disable_figures(entries)
    assert count == 3
    assert median == pytest.approx(30.0)
    assert worst.table == "cell_fall" and worst.error_pct == pytest.approx(-40.0)


def test_disable_figures_of_no_entry_are_none():
    assert disable_figures([]) == (0, None, None)


def test_disable_class_enters_its_own_figures():
    figures = class_figures(compare_disable(WRITTEN, KIT).entries)
    assert figures[(DISABLE, "delay")] == (12, pytest.approx(10.0))
    assert figures[(DISABLE, "transition")] == (12, pytest.approx(10.0))
    assert figures[("three-state enable", "delay")] == (0, None)


# ----------------------------------------------------------------------
# Disable class, bad input
# ----------------------------------------------------------------------

def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def without_disable_arc(tmp_path, source):
    """The source with its TE_B timing group cut out, braces counted."""
    lines = source.read_text().splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines)
                 if line.strip() == "timing () {" and 'related_pin : "TE_B";' in lines[i + 1])
    depth, end = 0, start
    for end in range(start, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            break
    path = tmp_path / source.name
    path.write_text("".join(lines[:start] + lines[end + 1:]))
    return path


def test_missing_written_file_fails(tmp_path):
    with pytest.raises(HistogramError, match="absent.lib"):
        compare_disable(tmp_path / "absent.lib", KIT)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(HistogramError, match="absent.lib"):
        compare_disable(WRITTEN, tmp_path / "absent.lib")


def test_garbled_written_file_fails(tmp_path):
    garbled = edited(tmp_path, WRITTEN, "values (", "values ((")
    with pytest.raises(HistogramError, match="not a readable Liberty file"):
        compare_disable(garbled, KIT)


def test_missing_kit_table_fails(tmp_path):
    kit = edited(tmp_path, KIT, "cell_fall (delay_2x3)", "cell_fall_gone (delay_2x3)")
    with pytest.raises(HistogramError, match="cell_fall: the kit's disable arc has no such table"):
        compare_disable(WRITTEN, kit)


def test_missing_written_table_fails(tmp_path):
    written = edited(tmp_path, WRITTEN, "fall_transition (delay_3x3)", "fall_gone (delay_3x3)")
    with pytest.raises(HistogramError, match="fall_transition: the written disable arc has no such table"):
        compare_disable(written, KIT)


def test_kit_without_the_disable_arc_fails(tmp_path):
    kit = without_disable_arc(tmp_path, KIT)
    with pytest.raises(HistogramError, match="no disable arc TE_B-Z"):
        compare_disable(WRITTEN, kit)


def test_kit_without_the_cell_fails(tmp_path):
    kit = edited(tmp_path, KIT, "cell (case_ebufn)", "cell (case_other)")
    with pytest.raises(HistogramError, match="no such cell"):
        compare_disable(WRITTEN, kit)


def test_zero_kit_value_fails(tmp_path):
    kit = edited(tmp_path, KIT, '"0.084, 0.088, 0.090"', '"0.084, 0, 0.090"')
    with pytest.raises(HistogramError, match="zero"):
        compare_disable(WRITTEN, kit)


def test_kit_table_of_wrong_shape_fails(tmp_path):
    kit = edited(tmp_path, KIT, '"0.084, 0.088, 0.090"', '"0.084, 0.088"')
    with pytest.raises(HistogramError, match="shape"):
        compare_disable(WRITTEN, kit)


def test_other_load_unit_fails(tmp_path):
    kit = edited(tmp_path, KIT, "capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    with pytest.raises(HistogramError, match="units"):
        compare_disable(WRITTEN, kit)


def test_other_time_unit_fails(tmp_path):
    kit = edited(tmp_path, KIT, 'time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(HistogramError, match="units"):
        compare_disable(WRITTEN, kit)


def test_table_of_other_variables_fails(tmp_path):
    kit = edited(tmp_path, KIT, "variable_2 : total_output_net_capacitance", "variable_2 : output_net_length")
    with pytest.raises(HistogramError, match="is not a table of"):
        compare_disable(WRITTEN, kit)


def test_written_library_without_disable_arc_lists_the_arc(tmp_path):
    written = without_disable_arc(tmp_path, WRITTEN)
    comparison = compare_disable(written, KIT)
    assert comparison.entries == [] and comparison.cells == []
    assert comparison.missing == [("case_ebufn", "TE_B-Z")]


# ----------------------------------------------------------------------
# Disable class in the report section
# ----------------------------------------------------------------------

def disable_section(tmp_path, written, rows=(COMBINATIONAL_RISE, COMBINATIONAL_FALL)):
    models = tmp_path / "signoff" / "models"
    models.mkdir(parents=True)
    write_reference(models / "reference.typ_1p20V_25C.csv", rows)
    return section(5, ["typ_1p20V_25C"], tmp_path / "signoff", {"typ_1p20V_25C": written}, tmp_path,
                   {"kit_median_error_typ_1p20V_25C_plain_pct": 6.25}, shipped=lambda corner: KIT)


def test_section_gives_the_disable_class_apart(tmp_path):
    lines = disable_section(tmp_path, WRITTEN)
    assert f"| typ_1p20V_25C | {DISABLE_LABEL} | 12 | 10.00 | 12 | 10.00 |" in lines
    assert "| typ_1p20V_25C | combinational positive | 2 | 6.25 | none | no entry |" in lines
    assert ("| typ_1p20V_25C | case_ebufn | 24 | 10.00 | +20.44 | case_ebufn TE_B-Z cell_rise at 0.6 and 0.118 "
            "| 6.25 |") in lines
    assert not any("no figure" in line for line in lines)


def test_section_without_written_disable_arc_says_so(tmp_path):
    written = without_disable_arc(tmp_path, WRITTEN)
    lines = disable_section(tmp_path, written)
    assert f"| typ_1p20V_25C | {DISABLE_LABEL} | none | no entry | none | no entry |" in lines
    assert ("At typ_1p20V_25C the written library lacks the kit's disable arcs case_ebufn TE_B-Z, so the "
            "disable class has no figure for them there.") in lines
    assert not any(line.startswith("| typ_1p20V_25C | case_ebufn |") for line in lines)
    assert not any("| 0.00 |" in line for line in lines)


def test_section_fails_where_signoff_gives_disable_rows(tmp_path):
    row = ("case_ebufn", "TE_B-Z", "three_state_disable", "cell_rise", "0 0", "30.0", "40.0")
    with pytest.raises(HistogramError, match="compares itself"):
        disable_section(tmp_path, WRITTEN, (COMBINATIONAL_RISE, row))
