# ----------------------------------------------------------------------
# test_report.py
# CI run report: signoff figures and a missing input
# ----------------------------------------------------------------------

import json

import pytest

from plinth.report import ReportError, ci_report

ENTRY = {"shipped": True, "transients": 400, "cpu_s": 48.0, "written": [], "left_out": {},
         "jobs": 10, "failed_jobs": [], "reruns": {}, "simulated_ns": 1000.0, "wall_s": 50.0}


def files(tmp_path, figures=None, checks=None, shipped=True):
    summary = {"run": "case-run", "workers": 2, "corners": {"typ_1p20V_25C": dict(ENTRY, shipped=shipped)}}
    signoff = {"verdict": "OPEN", "checks": checks if checks is not None else {"arcs": {"status": "pass"}},
               "figures": figures if figures is not None else {"kit_median_error_typ_1p20V_25C_plain_pct": 2.55}}
    (tmp_path / "run.json").write_text(json.dumps(summary))
    (tmp_path / "report.json").write_text(json.dumps(signoff))
    return tmp_path / "run.json", tmp_path / "report.json"


def test_report_names_the_run_and_its_figures(tmp_path):
    text = ci_report(*files(tmp_path), wall_seconds=600, cores=2)
    assert "case-run" in text
    assert "| typ_1p20V_25C | 2.55 | 25 |" in text
    assert "| typ_1p20V_25C | 400 | 48.0 | 0.120 |" in text
    assert "10.0 minutes of wall time on 2 cores" in text


def test_missing_median_of_a_shipped_corner_fails(tmp_path):
    with pytest.raises(ReportError, match="no figure kit_median_error_typ_1p20V_25C_plain_pct"):
        ci_report(*files(tmp_path, figures={}), wall_seconds=1, cores=2)


def test_corner_the_kit_does_not_ship_needs_no_median(tmp_path):
    text = ci_report(*files(tmp_path, figures={}, shipped=False), wall_seconds=1, cores=2)
    assert "2.55" not in text


def test_missing_or_garbled_signoff_report_fails(tmp_path):
    run, report = files(tmp_path)
    report.unlink()
    with pytest.raises(ReportError, match="no signoff report"):
        ci_report(run, report, wall_seconds=1, cores=2)
    report.write_text("{ not json")
    with pytest.raises(ReportError, match="not JSON"):
        ci_report(run, report, wall_seconds=1, cores=2)
    report.write_text(json.dumps({"figures": {}}))
    with pytest.raises(ReportError, match="no verdict or checks"):
        ci_report(run, report, wall_seconds=1, cores=2)
