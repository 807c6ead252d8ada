# ----------------------------------------------------------------------
# test_full.py
# Full set: misses of signoff, worst items, left-out rows
# ----------------------------------------------------------------------

import json
import subprocess

import pytest

from plinth import full
from plinth.pending import read, replace_block


def item(name, text, status="fail", pending=None):
    found = {"name": name, "status": status, "text": text}
    if pending:
        found["pending"] = pending
    return found


MILD   = item("sg13g2_mux2_2/slow_1p08V_125C/delay/S-X/rise", "ngspice 101.0 ps (-6.0%, allowed 5 ps)")
SEVERE = item("sg13g2_mux2_2/slow_1p08V_125C/slew/S-X/rise", "ngspice 80.0 ps (+9.5%, allowed 4 ps)")
OTHER  = item("sg13g2_inv_1/fast_1p65V_m40C/delay/A-Y/fall", "ngspice 20.0 ps (-7.0%, allowed 2 ps)")
PASSED = item("sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall", "ngspice 20.0 ps (+12.0%, allowed 2 ps)", "pass")
COVERED = item("sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/fall", "ngspice 156.3 ps (-6.9%, allowed 7 ps)",
               pending="tool: loads Z twice")
CAP    = item("sg13g2_inv_1/typ_1p20V_25C/capacitance/A", "capacitance is 2.756 fF; charge over swing is 3.749 fF")


def report(*items):
    return {"checks": {"arcs": {"items": list(items)}, "reference": {"items": []}}}


# ----------------------------------------------------------------------
# Misses and worst items
# ----------------------------------------------------------------------

def test_misses_skip_passed_and_pending_items():
    found = full.misses(report(MILD, PASSED, COVERED, OTHER, SEVERE))
    assert set(found) == {("sg13g2_mux2_2", "slow_1p08V_125C"), ("sg13g2_inv_1", "fast_1p65V_m40C")}
    assert found[("sg13g2_mux2_2", "slow_1p08V_125C")] == [MILD, SEVERE]


def test_item_without_cell_and_corner_fails():
    with pytest.raises(full.FullError, match="names no cell"):
        full.misses(report(item("typ_1p20V_25C/present", "no lib")))


@pytest.mark.parametrize("order", [(MILD, SEVERE, OTHER, CAP), (CAP, OTHER, SEVERE, MILD)])
def test_worst_items_come_first_in_either_order(order):
    assert full.worst_items(report(*order), count=2) == [SEVERE, OTHER]


@pytest.mark.parametrize("order", [(MILD, SEVERE), (SEVERE, MILD)])
def test_reason_names_the_worst_item(order):
    text = full.reason(list(order))
    assert text.startswith("signoff's arcs check missed 2 items, worst sg13g2_mux2_2/slow_1p08V_125C/slew/S-X/rise")


def test_error_of_an_item_without_percent_is_none():
    assert full.error_pct(CAP) is None
    assert full.error_pct(MILD) == -6.0


# ----------------------------------------------------------------------
# Signoff's report
# ----------------------------------------------------------------------

def stub_signoff(monkeypatch, tmp_path, written):
    monkeypatch.setattr(full, "FOLDER", tmp_path)

    def run(*args, **kwargs):
        if written is not None:
            (tmp_path / "report.json").write_text(json.dumps(written))
        return subprocess.CompletedProcess(args, 1, stdout="SIGNOFF FAIL sg13g2-full\n", stderr="")
    monkeypatch.setattr(full.subprocess, "run", run)


def test_signoff_without_report_fails(monkeypatch, tmp_path):
    stub_signoff(monkeypatch, tmp_path, None)
    with pytest.raises(full.FullError, match="no report"):
        full.run_signoff()


def test_signoff_report_without_arcs_check_fails(monkeypatch, tmp_path):
    stub_signoff(monkeypatch, tmp_path, {"checks": {"reference": {}}})
    with pytest.raises(full.FullError, match="no arcs check"):
        full.run_signoff()


def test_signoff_report_and_last_line(monkeypatch, tmp_path):
    stub_signoff(monkeypatch, tmp_path, report(MILD))
    found, verdict = full.run_signoff()
    assert verdict == "SIGNOFF FAIL sg13g2-full" and found["checks"]["arcs"]["items"] == [MILD]


# ----------------------------------------------------------------------
# Rows of cells left out
# ----------------------------------------------------------------------

PENDING = """\
# ---- signoff rows: parts left out of the written libraries
sg13g2*:liberty:typ_1p50V_25C/present     corner not characterised yet

# ---- signoff rows: where signoff's arcs check cannot serve the design
sg13g2*:arcs:sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/fall   tool: loads Z twice. stand-in: `pytest -q tests`
"""


def test_left_out_rows_are_written_and_removed_again(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    rows = ["sg13g2-full:liberty:sg13g2_mux2_2/slow_1p08V_125C/present   not met: missed"]
    replace_block(path, *full.LEFT, rows, "# Rows written by run-a.")
    text = path.read_text()
    assert text.index("sg13g2-full:liberty:sg13g2_mux2_2") < text.index("# ---- signoff rows: where")
    assert [row.key for row in read(path)][1] == "sg13g2-full:liberty:sg13g2_mux2_2/slow_1p08V_125C/present"
    replace_block(path, *full.LEFT, [], "# Rows written by run-b.")
    assert path.read_text() == PENDING


# ----------------------------------------------------------------------
# Capacitance check of the full set (design review, G11)
# ----------------------------------------------------------------------

WORST  = {"corner": "typ_1p20V_25C", "cell": "sg13g2_nand3b_1", "pin": "A_N", "state": "B&C", "edge": "rise",
          "value_ff": 3.1, "effective_ff": 2.9, "error_pct": 6.9}
RECORD = {"run": "case-pincap", "driver": "sg13g2_inv_1", "limit_pct": 5.0, "factor": 1.35, "order_pct": 5.0,
          "corners": {"typ_1p20V_25C": {"pins": {"sg13g2_nand3b_1/A_N": {"worst": WORST}}, "worst": WORST}},
          "pins": {"sg13g2_nand3b_1/A_N": WORST}, "listed": {"sg13g2_nand3b_1/A_N": "row"}, "failures": [],
          "pending": [], "passed": True}


def test_full_run_checks_every_pin_of_the_set(monkeypatch):
    calls = []

    def check(set_name, workers, **options):
        calls.append((set_name, workers, options))
        return RECORD
    monkeypatch.setattr(full, "sheet", lambda *args: ({"run": "case-full", "cells": [], "corners": {}}, False))
    monkeypatch.setattr(full, "run_signoff", lambda *args: calls.append(("signoff",) + args[:1]) or
                        (report(), "SIGNOFF OPEN sg13g2-full"))
    monkeypatch.setattr(full, "replace_block", lambda *args: None)
    monkeypatch.setattr(full, "recheck", lambda *args: [])
    monkeypatch.setattr(full, "pincheck", check)
    monkeypatch.setattr(full, "compare_set", lambda *args: calls.append(args[1:2]) or COMPARED)
    monkeypatch.setattr(full, "keep_trend", lambda found: None)
    monkeypatch.setattr(full, "average_set", lambda *args: calls.append(("average",) + args[1:2]) or {})
    monkeypatch.setattr(full.inversion, "sweep", lambda *args: calls.append(("sweep",) + args) or {})
    monkeypatch.setattr(full, "generate", lambda *args, **options: calls.append(("generate",) + args) or ({}, False))
    monkeypatch.setattr(full, "write_generated", lambda *args: calls.append(("report",)))
    result = full.full(2)
    assert calls == [("signoff",), ("signoff", "signoff/sg13g2-full-grid.toml"),
                     ("full", 2, {"write": True, "command": "plinth sheet --set full"}), ("full",),
                     ("average", "full"), ("sweep", "full", 2), ("generate", "full"), ("report",)]
    assert result["pincap"] is RECORD and result["compared"] is COMPARED


TREND    = {"corners": ["typ_1p08V_25C", "typ_1p20V_25C", "typ_1p32V_25C"], "reference": "typ_1p20V_25C",
            "range": "1.08 to 1.32 V", "unfitted": [], "missing": [], "folder": "build/compare-full/trend"}
COMPARED = {"set": "full", "pairs": [], "trend": TREND}


def test_trend_is_kept_in_the_reports(tmp_path):
    source = tmp_path / "trend"
    source.mkdir()
    (source / "trend.md").write_text("# Voltage trend\n")
    found = {"pairs": [], "trend": dict(TREND, folder=str(source))}
    kept = tmp_path / "reports" / "trend"
    full.keep_trend(found, kept)
    assert (kept / "trend.md").read_text() == "# Voltage trend\n"
    assert found["trend"]["kept"] == str(kept.resolve())
    text = "\n".join(full.compare_lines(found))
    assert "fitted from 1.08 to 1.32 V against typ_1p20V_25C" in text
    assert f"kept in {kept.resolve()} (Voltage trend of typ at 25 C)" in text


def test_full_set_without_a_trend_fails(tmp_path):
    with pytest.raises(full.FullError, match="names no voltage trend"):
        full.keep_trend({"pairs": [], "trend": None}, tmp_path / "kept")


def test_full_report_section_gives_each_corners_worst_pin():
    text = "\n".join(full.pincap_section(6, RECORD))
    assert text.startswith("## 6. Pin capacitance")
    assert "| typ_1p20V_25C | 1 | nand3b_1 A_N | B&C | rise | 3.100 | 2.900 | +6.9 |" in text
    assert "sg13g2_nand3b_1/A_N, and must stand in signoff/pending" in text


def test_full_report_section_of_a_garbled_record_fails():
    with pytest.raises(full.FullError, match="capacitance check"):
        full.pincap_section(6, dict(RECORD, corners={"typ_1p20V_25C": {"pins": {}}}))


# ----------------------------------------------------------------------
# Generated corners
# ----------------------------------------------------------------------

def generated_record(share, listed=()):
    rows = [{"class": klass, "kind": kind, "entries": 4, "misses": 0,
             "worst": {"where": f"{klass} {kind} entry", "generated": 0.1, "direct": 0.1,
                       "error_pct": 2.0, "difference_ps": 1.0, "share": share if kind == "delay" else 0.1}}
            for klass, kind in full.SHARE_CLASSES if klass != "three-state disable"]
    return {"run": "case-generate", "method": "linear in temperature", "flags": [], "cpu_s": 0.5,
            "direct_cpu_s": 100.0, "check": {"rows": rows, "passed": share <= 1, "listed": list(listed)}}


def test_generated_report_by_hand():
    records = {"typ_1p20V_105C": generated_record(0.6), "typ_1p20V_85C": generated_record(1.2),
               "fast_1p65V_m40C": {"run": "case-generate", "error": "no neighbours"}}
    text = "\n".join(full.generated_lines(records, {}, {"run": "case-full"}))
    # 0.5 CPU s of generation against 100 CPU s of direct characterisation
    assert ("| typ_1p20V_105C | linear in temperature | 0.60 | 0.10 | 0.60 | 0.10 | 0.60 | 0.10 | 0.60 | 0.10 "
            "|  |  | 0.10 | passed | 0.00500 |") in text
    assert "| typ_1p20V_85C | linear in temperature | 1.20 |" in text and "| FAILED | 0.00500 |" in text
    assert "| fast_1p65V_m40C | |" in text and "no neighbours" in text
    assert "Generation run case-generate of sheet run case-full" in text


def test_generated_report_gives_the_worst_entry_in_either_order():
    # within one corner the worst entry is the row of largest share, wherever it stands
    for position in (0, 2):
        record = generated_record(0.3)
        record["check"]["rows"][position]["worst"].update(share=0.95, where="the worst entry")
        text = "\n".join(full.generated_lines({"typ_1p20V_105C": record}, {}, {"run": "case-full"}))
        assert "| typ_1p20V_105C | the worst entry | +2.00 | +1.000 | 0.95 |" in text
