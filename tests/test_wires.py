# Wire resistors merged, and the pieces of each net

import pathlib

import pytest

from abbmatchcells.bench import vco, wires

CASES = pathlib.Path(__file__).parent / "cases"


def merged_lines(text):
    return [line for line in wires.merge(text).splitlines() if line and not line.startswith("*")]


# merge

def test_three_pieces_become_one_net():
    lines = merged_lines((CASES / "wires_three_pieces.spice").read_text())
    print("\n".join(lines))
    assert "X1 MID A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1" in lines
    assert "X2 MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1" in lines
    assert "X3 MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1" in lines
    assert "C1 MID VSS 1.5e-16" in lines
    assert not any(line.startswith(("R", "C2")) for line in lines)
    assert lines[0] == ".subckt chain A B VSS" and lines[-1] == ".ends chain"


def test_a_netlist_with_no_resistor_comes_back_unchanged():
    for text in ((CASES / "group_of_two.spice").read_text(), vco.SCHEMATIC.read_text()):
        assert wires.resistors(text) == 0
        assert wires.merge(text) == text


def test_a_port_names_its_pieces():
    text = ".subckt cell OUT VSS\nX1 OUT__2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\nR1 OUT__2 OUT 5\n.ends\n"
    assert "X1 OUT VSS VSS VSS" in wires.merge(text)


def test_a_group_of_pieces_alone_takes_its_shortest_name():
    text = ".subckt cell A\nX1 net__12 A A A model\nX2 net__3 A A A model\nR1 net__12 net__3 5\n.ends\n"
    merged = wires.merge(text)
    assert "X1 net__3 A A A model" in merged and "X2 net__3 A A A model" in merged


def test_ground_names_its_pieces():
    text = ".subckt cell A\nX1 g__1 A A A model\nR1 g__1 0 5\n.ends\n"
    assert "X1 0 A A A model" in wires.merge(text)


def test_continuation_lines_are_joined():
    text = ".subckt cell A\nX1 n__1 A A\n+ A model w=1\nR1 n__1 n 5\n.ends\n"
    assert "X1 n A A A model w=1" in wires.merge(text)


@pytest.mark.parametrize("line, message", [
    ("R9 MID__1 MID", "line 7: a resistor needs two nodes and a value"),
    ("R9 MID__1 MID ohms", "line 7: resistor value 'ohms' is no number"),
    ("R9 MID__1 MID -5", "line 7: negative resistor"),
    ("R9 MID__1 MID 1.2.3", "line 7: resistor value '1.2.3' is no number"),
])
def test_a_garbled_resistor_fails_with_its_line(line, message):
    text = (CASES / "wires_three_pieces.spice").read_text().replace("R2 MID MID__2 3.2e9", line)
    with pytest.raises(wires.WireError, match=message):
        wires.merge(text)


def test_two_ports_joined_fail():
    text = ".subckt cell A B\nX1 A B A A model\nR1 A B 5\n.ends\n"
    with pytest.raises(wires.WireError, match="ports A and B are joined"):
        wires.merge(text)


@pytest.mark.parametrize("text, message", [
    (".subckt cell A\nR1 A n 5\n", "no .ends"),
    (".ends\n", ".ends outside"),
    (".subckt cell A\nR1 A n 5\nE1 n 0 A 0 2\n.ends\n", "line 3: can't tell the nodes of element E1"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(wires.WireError, match=message):
        wires.merge(text)


def test_write_merged(tmp_path):
    path = wires.write_merged(CASES / "wires_three_pieces.spice", tmp_path)
    text = path.read_text()
    assert path == tmp_path / "merged.spice"
    assert text.startswith("* Written by abbmatchcells.bench.wires from wires_three_pieces.spice, 2 wire")


def test_write_merged_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(wires.WireError, match="can't read the netlist"):
        wires.write_merged(tmp_path / "none.spice", tmp_path)


# pieces of a net through the hierarchy

def test_pieces_follow_ports_and_resistors():
    found = wires.pieces((CASES / "wires_hierarchy.spice").read_text())
    for name, net in sorted(found.items()):
        print(f"{name}: {' '.join(net)}")
    ring1 = found["ring1"]
    assert ring1 == ("ring1", "ring1__3", "xstage1.out__label1")
    assert found["xstage1.out__label1"] == ring1
    assert found["xstage1.n1"] == ("xstage1.n1", "xstage1.n1__a")
    assert found["xstage2.n1__a"] == ("xstage2.n1", "xstage2.n1__a")
    assert found["vss"] == ("vss", "xstage1.vss__label0", "xstage2.vss__label0")


def test_pieces_refuse_a_netlist_without_the_cell():
    with pytest.raises(wires.WireError, match="no subcircuit vco"):
        wires.pieces((CASES / "wires_three_pieces.spice").read_text())


def test_pieces_refuse_an_instance_with_the_wrong_count_of_nodes():
    text = (CASES / "wires_hierarchy.spice").read_text().replace("Xstage2 RING1__3 RING2 VSS cell",
                                                                 "Xstage2 RING1__3 VSS cell")
    with pytest.raises(wires.WireError, match="2 nodes for the 3 ports of cell"):
        wires.pieces(text)


# the extracted stand-in of the VCO

def standin_text():
    from abbmatchcells.bench import standin
    try:
        return standin.read_netlist(standin.STANDIN)
    except standin.StandinError as error:
        pytest.fail(str(error))


def cell_nets(text, cell):
    scope = next(scope for scope in wires.parse(text) if scope.name and scope.name.lower() == cell)
    return {line.words[index].lower() for line in scope.lines if line.kind in "xm" and line.kind
            for index in wires.nodes(line)}


@pytest.mark.parametrize("cell", ["delay_stage", "delay_bias"])
def test_merged_standin_has_the_schematic_nets(cell):
    text = standin_text()
    merged = wires.merge(text)
    found, drawn = cell_nets(merged, cell), cell_nets(vco.SCHEMATIC.read_text(), cell)
    print(f"{cell}: {wires.resistors(text)} resistors in the stand-in, nets {' '.join(sorted(found))}")
    assert wires.resistors(merged) == 0
    assert found == drawn


def test_a_port_joined_to_ground_fails():
    # the port would otherwise keep its name on the .subckt line while its pieces became ground
    text = ".subckt cell A VSS\nX1 A VSS__1 A A model\nR1 VSS__1 VSS 5\nR2 VSS 0 5\n.ends\n"
    with pytest.raises(wires.WireError, match="ports VSS and 0 are joined"):
        wires.merge(text)
