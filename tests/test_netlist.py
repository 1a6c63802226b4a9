# Subcircuit writer against hand-written subcircuits

import pytest

from abbmatchcells import draw, netlist
from abbmatchcells.primitives.mos import mos_unit, subcircuit_of

from conftest import spice_lines


def test_nfet_four_fingers(case_lines):
    written = subcircuit_of("nfet_w2_l4_f4", "nfet_01v8", 2, 4, 4)
    assert spice_lines(written.text()) == case_lines("nfet_w2_l4_f4.spice")


def test_pfet_three_fingers(case_lines):
    written = subcircuit_of("pfet_w1_l0p5_f3", "pfet_01v8", 1, 0.5, 3)
    assert spice_lines(written.text()) == case_lines("pfet_w1_l0p5_f3.spice")


def test_instances(case_lines):
    child = mos_unit(draw.new_layout(), "nfet_01v8", 0.42, 0.15, name="nfet_min").subcircuit
    group = netlist.Subcircuit("group_of_two", ["DA", "GA", "SA", "DB", "GB", "SB", "VSUB"])
    group.instance("UA", ["DA", "GA", "SA", "VSUB"], child)
    group.instance("UB", ["DB", "GB", "SB", "VSUB"], child)
    assert spice_lines(group.text()) == case_lines("group_of_two.spice")


def test_no_multiplier():
    text = subcircuit_of("nfet_long", "nfet_01v8", 2, 4, 4).text()
    assert " m=" not in text.lower()
    assert text.count("\nXM") == 4


def test_instance_port_count():
    child = subcircuit_of("unit", "nfet_01v8", 0.42, 0.15, 1)
    parent = netlist.Subcircuit("parent", ["A", "B"])
    with pytest.raises(ValueError, match="3 nets for 4 ports"):
        parent.instance("U1", ["A", "B", "A"], child)


def test_repeated_names():
    with pytest.raises(ValueError, match="repeat"):
        netlist.Subcircuit("cell", ["A", "A"])
    subcircuit = netlist.Subcircuit("cell", ["A"])
    subcircuit.mos("M1", "A", "A", "A", "A", "model", 1, 1, 0, 0, 0, 0)
    with pytest.raises(ValueError, match="twice"):
        subcircuit.mos("M1", "A", "A", "A", "A", "model", 1, 1, 0, 0, 0, 0)


def test_bad_names():
    with pytest.raises(ValueError, match="SPICE identifier"):
        netlist.Subcircuit("1cell", ["A"])
    with pytest.raises(ValueError, match="port"):
        netlist.Subcircuit("cell", ["A B"])


@pytest.mark.parametrize("value, text", [(0.285, "0.285"), (2.0, "2"), (4.57, "4.57"),
                                         (0.14000000001, "0.14"), (0.0, "0")])
def test_number(value, text):
    assert netlist.number(value) == text


def test_children_first(tmp_path):
    child = subcircuit_of("unit", "nfet_01v8", 0.42, 0.15, 1)
    parent = netlist.Subcircuit("parent", ["D", "G", "S", "B"])
    parent.instance("U1", ["D", "G", "S", "B"], child)
    path = tmp_path / "out.spice"
    netlist.write(path, [child, parent, child], "title")
    lines = path.read_text().splitlines()
    assert lines[0] == "* title"
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt unit D G S B", ".subckt parent D G S B"]
