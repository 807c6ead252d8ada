# ----------------------------------------------------------------------
# test_switches.py
# Switch-level evaluation and the output device turning off
# ----------------------------------------------------------------------

import re

import pytest

from plinth import kit
from plinth.characterise.switches import SwitchError, devices, evaluate, probe_node, turning_off
from plinth.liberty.function import assignments


def lines(text):
    return text.strip().splitlines()


def raises(*names):
    """Pattern of a message that names every one of names."""
    return "".join(f"(?=.*{re.escape(name)})" for name in names)


# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("a, device, gate, edge, probe", [
    (0, "XN3", "net3", "fall", "xdut.net3"),
    (1, "XP2", "TE_B", "rise", "TE_B"),
])
def test_ebufn_disable_turns_off_the_output_device(a, device, gate, edge, probe):
    ports, device_lines = kit.subckt("sg13g2_ebufn_2")
    found = turning_off(device_lines, "Z", before={"A": a, "TE_B": 0}, after={"A": a, "TE_B": 1})
    assert (found.device, found.gate, found.edge) == (device, gate, edge)
    assert probe_node(found.gate, ports) == probe


@pytest.mark.parametrize("cell, pins, rule", [
    ("sg13g2_inv_1",   ["A"],      lambda A: 1 - A),
    ("sg13g2_nand2_1", ["A", "B"], lambda A, B: 1 - (A & B)),
])
def test_kit_cell_truth_table(cell, pins, rule):
    _, device_lines = kit.subckt(cell)
    found = devices(device_lines)
    for levels in assignments(pins):
        assert evaluate(found, levels)["Y"] == rule(**levels), levels


# ----------------------------------------------------------------------
# Lines that are no four-terminal MOSFET
# ----------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "XN0 Y A VSS",
    "R1 Y VSS 10k",
    "XR1 Y VSS rppd w=0.5u l=2u",
    "X1 Y A VDD VSS sg13g2_inv_1",
    "+ w=1u l=130n",
], ids=["garbled", "resistor", "kit resistor", "other cell", "continuation"])
def test_line_that_is_no_mosfet_fails(line):
    with pytest.raises(SwitchError, match=re.escape(line)):
        devices(["XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n", line])


# ----------------------------------------------------------------------
# Handmade netlists
# ----------------------------------------------------------------------

FIGHT = lines("""
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XN0 Y B VSS VSS sg13_lv_nmos w=1u l=130n
""")

NAND2 = lines("""
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XP1 Y B VDD VDD sg13_lv_pmos w=1u l=130n
XN0 Y A net1 VSS sg13_lv_nmos w=1u l=130n
XN1 net1 B VSS VSS sg13_lv_nmos w=1u l=130n
""")

NOR2 = lines("""
XP0 net1 A VDD VDD sg13_lv_pmos w=1u l=130n
XP1 Y B net1 VDD sg13_lv_pmos w=1u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n
XN1 Y B VSS VSS sg13_lv_nmos w=1u l=130n
""")

THREE_STATE = lines("""
XP1 net1 EN_B VDD VDD sg13_lv_pmos w=1u l=130n
XP0 Y A net1 VDD sg13_lv_pmos w=1u l=130n
XN0 Y A net2 VSS sg13_lv_nmos w=1u l=130n
XN1 net2 EN VSS VSS sg13_lv_nmos w=1u l=130n
""")


def test_fight_fails():
    with pytest.raises(SwitchError, match=raises("Y ", "fight")):
        evaluate(devices(FIGHT), {"A": 0, "B": 1})


def test_missing_input_level_fails():
    # With A at 0 the output is 1 whatever B is, so a None for B would pass unseen.
    with pytest.raises(SwitchError, match="no level for input B"):
        evaluate(devices(NAND2), {"A": 0})


@pytest.mark.parametrize("netlist, before, after, names", [
    (THREE_STATE, {"A": 0, "EN": 0, "EN_B": 1}, {"A": 0, "EN": 1, "EN_B": 0}, ["Y", "not driven"]),
    (NOR2,        {"A": 1, "B": 1},             {"A": 0, "B": 1},             ["Y", "still drives", "XN1"]),
    (NOR2,        {"A": 1, "B": 1},             {"A": 0, "B": 0},             ["XN0, XN1", "A, B", "ambiguous"]),
    (NOR2[::-1],  {"A": 1, "B": 1},             {"A": 0, "B": 0},             ["XN0, XN1", "A, B", "ambiguous"]),
    (NOR2,        {"A": 1, "B": 1},             {"A": 1, "B": 1},             ["Y", "VSS", "turns off"]),
], ids=["floating before", "chain still on", "two gates", "two gates reversed", "none turns off"])
def test_turning_off_fails(netlist, before, after, names):
    with pytest.raises(SwitchError, match=raises(*names)):
        turning_off(netlist, "Y", before, after)
