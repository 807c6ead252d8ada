# ----------------------------------------------------------------------
# test_sta.py
# OpenSTA runs and report_dcalc reading
# ----------------------------------------------------------------------

import pytest

from plinth.datasheet import sta

REPORT = """\
Library: case
Cell: case_buf
Arc sense: positive_unate
Arc type: combinational
A ^ -> Z ^
------- input_net_transition = 0.174000
|       total_output_net_capacitance = 0.006135
Table value = 0.113573
Delay = 0.113573

------- input_net_transition = 0.174000
|       total_output_net_capacitance = 0.006135
Slew = 0.023778

A v -> Z v
------- input_net_transition = 0.174000
|       total_output_net_capacitance = 0.005945
Delay = 0.115505

------- input_net_transition = 0.174000
|       total_output_net_capacitance = 0.005945
Slew = 0.021244
"""


def test_both_arcs_read():
    rise, fall = sta.dcalc_arcs(REPORT)
    assert (rise.related_edge, rise.edge, rise.capacitance, rise.delay, rise.slew) == \
        ("rise", "rise", 0.006135, 0.113573, 0.023778)
    assert (fall.related_edge, fall.edge, fall.capacitance, fall.delay, fall.slew) == \
        ("fall", "fall", 0.005945, 0.115505, 0.021244)


@pytest.mark.parametrize("old, new, message", [
    ("Delay = 0.115505\n", "", "A v -> Z v: no Delay"),
    ("Slew = 0.023778", "Slew = 0.02x", "Slew '0.02x' is not a number"),
    ("|       total_output_net_capacitance = 0.005945\nDelay", "Delay", None),
])
def test_garbled_report_fails(old, new, message):
    text = REPORT.replace(old, new)
    assert text != REPORT
    if message is None:
        # the second block's capacitance still stands for that arc
        assert sta.dcalc_arcs(text)[1].capacitance == 0.005945
    else:
        with pytest.raises(sta.StaError, match=message):
            sta.dcalc_arcs(text)


@pytest.mark.parametrize("header", ["TE_B v -> Z Z1", "TE_B ^ -> Z 0Z", "A ^ -> Z x"])
def test_three_state_or_unknown_arc_fails(header):
    """An arc header other than rise or fall is never skipped."""
    text = REPORT.replace("A v -> Z v", header)
    assert text != REPORT
    with pytest.raises(sta.StaError, match="is not a rise or fall arc"):
        sta.dcalc_arcs(text)


def test_report_without_arcs_fails():
    with pytest.raises(sta.StaError, match="no arc"):
        sta.dcalc_arcs("Library: case\n")


def test_warning_fails_the_run(tmp_path):
    script = tmp_path / "warn.tcl"
    script.write_text("read_liberty nothing_here.lib\n")
    with pytest.raises(sta.StaError, match="warn.tcl"):
        sta.run(script, {}, tmp_path)


def test_missing_program_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sta, "STA", "nosta")
    script = tmp_path / "empty.tcl"
    script.write_text("\n")
    with pytest.raises(sta.StaError, match="nosta: not found"):
        sta.run(script, {}, tmp_path)
