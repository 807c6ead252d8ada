# ----------------------------------------------------------------------
# test_recheck.py
# Items signoff cannot serve: reading and judging them
# ----------------------------------------------------------------------

import json

import pytest

from plinth import config, kit
from plinth.characterise.refine import Bound
from plinth.liberty.reader import read_template
from plinth.studies import recheck

WHOLE = Bound(5.0, 2.0)

Z_ITEM = {"name": "sg13g2_ebufn_2/typ_1p50V_25C/delay/A-Z/fall", "status": "fail",
          "text": "the table gives 108.5 ps at slew 329.4 ps (models.waveform), load 8.903 fF; ngspice 118.3 ps "
                  "(-8.3%, allowed 5.91 ps) from A=1 TE_B=0"}
ENABLE = {"name": "sg13g2_ebufn_2/fast_1p32V_m40C/slew/TE_B-Z~neg/rise/between", "status": "fail",
          "text": "the table gives 70.14 ps at slew 290.6 ps (models.waveform), load 12.63 fF, Z starting at 0 V; "
                  "ngspice 81.82 ps (-14.3%, allowed 4.09 ps) from A=1 TE_B=1; if the entries around it are right"}
OTHER  = {"name": "sg13g2_inv_1/typ_1p50V_25C/delay/A-Y/fall", "status": "fail",
          "text": "the table gives 10.0 ps at slew 329.4 ps (models.waveform), load 8.9 fF; ngspice 13.0 ps (-23%)"}
CAP    = {"name": "sg13g2_inv_1/slow_1p08V_125C/capacitance/A", "status": "fail",
          "text": "capacitance is 2.586 fF; charge over swing in ngspice is 3.555 to 3.556 fF"}
PASSED = dict(Z_ITEM, status="pass")


@pytest.fixture(scope="module")
def template():
    return read_template(kit.shipped_liberty(config.load().template))


def report(tmp_path, *items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": list(items)}}}))
    return path


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def test_items_on_three_state_loads_are_taken(tmp_path, template):
    loads = recheck.load_items(report(tmp_path, Z_ITEM, ENABLE, OTHER, PASSED), template)
    assert [item["name"] for item in loads] == [Z_ITEM["name"], ENABLE["name"]]
    first, enable = loads
    assert (first["related"], first["output"], first["edge"], first["kind"]) == ("A", "Z", "fall", "delay")
    assert first["slew"] == pytest.approx(0.3294) and first["load"] == pytest.approx(0.008903)
    assert first["table"] == pytest.approx(0.1085) and first["ngspice"] == pytest.approx(0.1183)
    assert (enable["related"], enable["kind"], enable["edge"]) == ("TE_B", "slew", "rise")


def test_failed_capacitance_item_fails(tmp_path, template):
    # the configurations declare capacitance with differs, so signoff failing one is a fault
    with pytest.raises(recheck.RecheckError, match="capacitance/A: signoff failed a capacitance item"):
        recheck.load_items(report(tmp_path, Z_ITEM, CAP), template)
    assert recheck.load_items(report(tmp_path, Z_ITEM, dict(CAP, status="pass")), template)[0]["name"] == \
        Z_ITEM["name"]


def test_missing_report_fails(tmp_path, template):
    with pytest.raises(recheck.RecheckError, match="no signoff report"):
        recheck.load_items(tmp_path / "report.json", template)


def test_report_without_arcs_fails(tmp_path, template):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(recheck.RecheckError, match="no arcs items"):
        recheck.load_items(path, template)


def test_garbled_item_fails(tmp_path, template):
    with pytest.raises(recheck.RecheckError, match="not understood"):
        recheck.load_items(report(tmp_path, dict(Z_ITEM, text="the table gives a lot")), template)


def test_item_simulated_with_a_straight_ramp_fails(tmp_path, template):
    # signoff without the library's input edge as its waveform
    text = Z_ITEM["text"].replace("(models.waveform)", "(a straight ramp)")
    with pytest.raises(recheck.RecheckError, match="not understood"):
        recheck.load_items(report(tmp_path, dict(Z_ITEM, text=text)), template)


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def load_case(table, ngspice, own_external, own_whole, enable=False):
    item = dict(name="x", table=table, ngspice=ngspice, load=0.0089)
    return recheck.judge_load(item, {0.0039: own_external, 0.0089: own_whole}, 0.0039, WHOLE, enable)


@pytest.mark.parametrize("table, ok", [(0.1049, True), (0.1051, False), (0.0951, True), (0.0949, False)])
def test_table_against_own_deck_at_its_external_load(table, ok):
    # 5 % of the deck's own 100 ps rules above 40 ps
    assert load_case(table, 0.1183, 0.1000, 0.1183)["ok"] == ok


@pytest.mark.parametrize("own_whole, ok", [(0.030 + 0.00199, True), (0.030 + 0.00201, False),
                                           (0.030 - 0.00199, True), (0.030 - 0.00201, False)])
def test_signoff_figure_against_own_deck_at_the_whole_index(own_whole, ok):
    # 2 ps rules below 40 ps
    assert load_case(0.020, 0.030, 0.020, own_whole)["ok"] == ok


# signoff times an enable after its own bench history, so its figure of an
# enable item is shown and not judged, while the table still is

@pytest.mark.parametrize("table, own_whole, ok", [(0.0201, 0.0400, True), (0.0221, 0.0400, False),
                                                  (0.0201, 0.0200, True), (0.0179, 0.0400, False)])
def test_enable_item_judges_the_table_alone(table, own_whole, ok):
    found = load_case(table, 0.0300, 0.0200, own_whole, enable=True)
    assert found["ok"] == ok and not found["tool_judged"]
    assert "not judged: signoff's enable history" in recheck.lines([found])[0]


def test_data_item_judges_both_figures():
    found = load_case(0.0201, 0.0300, 0.0200, 0.0400)
    assert not found["ok"] and found["tool_judged"]
    assert "not judged" not in recheck.lines([found])[0]


def test_simulated_item_at_one_point_against_a_second_simulation(tmp_path):
    # ebufn_2 A to Z falling at typ_1p20V_25C, 0.1353 ns, index value 12.77 fF: signoff's own
    # ngspice deck, with the library's input edge as its waveform and Z loaded with the whole
    # index value, gave 139.2 ps
    library = config.load()
    base = read_template(kit.shipped_liberty(library.template))
    item = dict(name="sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/fall", cell="sg13g2_ebufn_2",
                corner="typ_1p20V_25C", kind="delay", related="A", output="Z", edge="fall", slew=0.1353,
                load=0.01277, table=0.1285, ngspice=0.1392)
    liberty = tmp_path / "z.lib"
    liberty.write_text("library (z) {\n  cell (sg13g2_ebufn_2) {\n    pin (Z) {\n"
                       "      rise_capacitance : 0.004121;\n      fall_capacitance : 0.004616;\n    }\n  }\n}\n")
    found = recheck.simulate_loads([item], library, base, "recheck-test", tmp_path / "runs", 2,
                                   liberties={"typ_1p20V_25C": liberty})
    (entry,) = found
    assert entry["external"] == pytest.approx(0.008154)
    assert entry["own_whole"] == pytest.approx(0.1392, abs=0.0005)
    assert entry["own_external"] < entry["own_whole"] - 0.005
    assert entry["ok"]


def test_simulated_enable_item_is_known_as_one(tmp_path):
    library = config.load()
    base = read_template(kit.shipped_liberty(library.template))
    item = dict(name="sg13g2_ebufn_2/typ_1p20V_25C/delay/TE_B-Z~neg/rise", cell="sg13g2_ebufn_2",
                corner="typ_1p20V_25C", kind="delay", related="TE_B", output="Z", edge="rise", slew=0.6408,
                load=0.006121, table=0.05, ngspice=0.05)
    liberty = tmp_path / "z.lib"
    liberty.write_text("library (z) {\n  cell (sg13g2_ebufn_2) {\n    pin (Z) {\n"
                       "      rise_capacitance : 0.004121;\n      fall_capacitance : 0.004616;\n    }\n  }\n}\n")
    (entry,) = recheck.simulate_loads([item], library, base, "recheck-test", tmp_path / "runs", 2,
                                      liberties={"typ_1p20V_25C": liberty})
    assert entry["external"] == pytest.approx(0.002) and not entry["tool_judged"]


def test_each_configuration_names_its_libraries(tmp_path):
    from plinth.studies.recheck import configured_liberties
    generated = configured_liberties(tmp_path / "sg13g2-generated" / "report.json")
    assert generated["typ_1p20V_105C"].parts[-3:] == ("generated", "typ_1p20V_105C",
                                                      "sg13g2_stdcell_typ_1p20V_105C.lib")
    shipped = configured_liberties(tmp_path / "sg13g2" / "report.json")
    assert shipped["fast_1p65V_m40C"].parts[-3:-1] == ("sheets", "fast_1p65V_m40C")
    with pytest.raises(recheck.RecheckError, match="no signoff configuration nokit.toml"):
        configured_liberties(tmp_path / "nokit" / "report.json")
