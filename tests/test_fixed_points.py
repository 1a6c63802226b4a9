# Fixed-point search of the VCO ring: composition, validation, logs and netlists

import numpy
import pytest

from abbmatchcells.bench import fixed_points, vco


def curve(x, y, name="curve"):
    """A Branch from inputs and outputs, with N1 and N2 following the input."""
    x = numpy.asarray(x, dtype=float)
    return fixed_points.Branch(numpy.column_stack([x, numpy.asarray(y, dtype=float), x, x]), name)


def inverter(threshold, gain, vdd=1.8, points=181):
    x = numpy.linspace(0, vdd, points)
    return curve(x, numpy.clip(threshold - gain * (x - threshold), 0, vdd))


# composition

def test_single_crossing_of_three_inverters():
    # three alike inverters cross where each one's output equals its input
    stage = inverter(0.9, 20)
    crossings = fixed_points.compose([stage, stage, stage])
    print(f"crossings {crossings}")
    assert len(crossings) == 1
    assert crossings[0] == pytest.approx([0.9, 0.9, 0.9], abs=1e-9)


def test_crossing_of_unequal_stages_worked_by_hand():
    # stage 1: y = 1.6 - x, stage 2: y = 1.2 - 0.5 x, stage 3: y = 1.0 - 0.25 x (all inside 0 to 1.8)
    # x = 1.0 - 0.25 (1.2 - 0.5 (1.6 - x)) = 0.9 - 0.125 x, so x = 0.8, then 0.8 and 0.8
    x = numpy.linspace(0, 1.6, 17)
    stages = [curve(x, 1.6 - x), curve(x, 1.2 - 0.5 * x), curve(x, 1.0 - 0.25 * x)]
    crossings = fixed_points.compose(stages)
    assert len(crossings) == 1
    assert crossings[0] == pytest.approx([0.8, 0.8, 0.8], abs=1e-12)


def test_three_crossings():
    # a rising stage with two steps and two buffers that pass it on: x -> f(x) crosses the
    # identity at 0.2, 0.9 and 1.6 (the middle one unstable)
    x = numpy.linspace(0, 1.8, 181)
    staircase = numpy.where(x < 0.55, 0.2, numpy.where(x < 1.25, 0.2 + (x - 0.55) * 2, 1.6))
    staircase = numpy.clip(staircase, 0.2, 1.6)
    buffer = curve(x, x)
    crossings = fixed_points.compose([curve(x, staircase), buffer, buffer])
    found = sorted(round(point[0], 6) for point in crossings)
    print(f"crossings at {found}")
    assert found == pytest.approx([0.2, 0.9, 1.6], abs=1e-6)


def test_no_crossing_where_the_next_curve_is_not_swept():
    # the first stage's outputs all lie outside the second stage's span
    first = curve([0.0, 1.8], [1.7, 1.6])
    second = curve([0.0, 1.0], [1.0, 0.0])
    assert fixed_points.compose([first, second, second]) == []


def test_candidates_keep_a_shared_crossing_once():
    stage = inverter(0.9, 20)
    curves = {(k, direction): stage for k in (1, 2, 3) for direction in ("up", "down")}
    found = fixed_points.candidates(curves)
    assert len(found) == 1


def test_candidates_cover_every_choice_of_sweep():
    # stage 2's down sweep holds a second threshold, so choices with it cross elsewhere
    up, down = inverter(0.9, 20), inverter(1.0, 20)
    curves = {(k, "up"): up for k in (1, 2, 3)}
    curves.update({(k, "down"): up for k in (1, 3)})
    curves[(2, "down")] = down
    found = fixed_points.candidates(curves)
    directions = sorted(choice[1] for _, choice in found)
    print(f"candidates {found}")
    assert len(found) == 2
    assert directions == ["down", "up"]


def test_branch_refuses_garbled_rows():
    with pytest.raises(fixed_points.FixedPointError, match="two rows"):
        fixed_points.Branch(numpy.zeros((1, 4)), "short")
    with pytest.raises(fixed_points.FixedPointError, match="repeats"):
        fixed_points.Branch(numpy.array([[0, 1, 0, 0], [0, 1, 0, 0]]), "repeat")


# validation

def sweep_rows(outputs, n1=None, centre=1.0):
    outputs = numpy.asarray(outputs, dtype=float)
    x = numpy.linspace(centre - 5e-4, centre + 5e-4, len(outputs))
    n1 = numpy.full(len(outputs), 0.45) if n1 is None else numpy.asarray(n1, dtype=float)
    return numpy.column_stack([x, outputs, n1, n1])


@pytest.mark.parametrize("offset, passes", [(0.9e-3, True), (1.1e-3, False), (-0.9e-3, True), (-1.1e-3, False)])
def test_validation_tolerance(offset, passes):
    # every stage's output spans 1.0 to 1.2 V; the next input lies just inside or past 1 mV beyond
    target = 1.2 + offset if offset > 0 else 1.0 + offset
    inputs = [target, target, target]
    checks = fixed_points.validate(inputs, {k: sweep_rows(numpy.linspace(1.2, 1.0, 11), centre=target)
                                            for k in (1, 2, 3)})
    print(checks[1][1])
    assert all(check[0] for check in checks.values()) is passes


def test_validation_takes_a_steep_stage_that_passes_its_output():
    inputs = [1.4935, 1.4935, 1.4935]
    rows = sweep_rows([1.79, 1.79, 1.2, 0.3, 0.002], numpy.linspace(0.450, 0.445, 5), centre=1.4935)
    checks = fixed_points.validate(inputs, {1: rows, 2: rows, 3: rows})
    assert all(check[0] for check in checks.values())


@pytest.mark.parametrize("step, passes", [(0.0099, True), (0.0101, False)])
def test_validation_refuses_a_jump_of_n1(step, passes):
    # output spans the target, but N1 steps by about JUMP between two points
    inputs = [1.1, 1.1, 1.1]
    n1 = [0.45, 0.45, 0.45 - step, 0.45 - step]
    checks = fixed_points.validate(inputs, {k: sweep_rows([1.2, 1.15, 1.05, 1.0], n1, 1.1) for k in (1, 2, 3)})
    assert checks[1][0] is passes


def test_validation_judges_each_stage_against_the_next_input():
    # stage 3 drives stage 1, whose input 1.5 V lies outside stage 3's output span
    inputs = [1.5, 1.1, 1.1]
    rows = {1: sweep_rows([1.2, 1.0], centre=1.5), 2: sweep_rows([1.2, 1.0], centre=1.1),
            3: sweep_rows([1.2, 1.0], centre=1.1)}
    checks = fixed_points.validate(inputs, rows)
    assert [checks[k][0] for k in (1, 2, 3)] == [True, True, False]


@pytest.mark.parametrize("rows", [{}, {1: numpy.zeros((1, 4))}, {1: numpy.full((3, 4), numpy.nan)}])
def test_validation_refuses_a_missing_sweep(rows):
    with pytest.raises(fixed_points.FixedPointError, match="validation sweep"):
        fixed_points.validate([1.0, 1.0, 1.0], rows)


# stepping in the log

SOLVED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
UNSOLVED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


def test_stepping_that_completes_leaves_a_solution():
    assert fixed_points.failed_stepping(SOLVED + SOLVED) == []


def test_stepping_with_no_solution_fails_with_its_lines():
    failed = fixed_points.failed_stepping(SOLVED + UNSOLVED + SOLVED)
    print(failed)
    assert failed == ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                      "Warning: source stepping failed"]


def test_gmin_failure_that_the_next_point_follows_fails():
    text = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" + SOLVED
    assert fixed_points.failed_stepping(text) == ["Warning: Dynamic gmin stepping failed"]


def test_gmin_failure_at_the_end_of_the_log_fails():
    assert fixed_points.failed_stepping(SOLVED + "Warning: True gmin stepping failed\n") == [
        "Warning: True gmin stepping failed"]


def test_run_refuses_a_log_with_failed_stepping(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        (folder / f"{name}.out").write_text(UNSOLVED)
        return {}
    monkeypatch.setattr(fixed_points.spice, "run", fake_run)
    with pytest.raises(fixed_points.FixedPointError, match="no solution after stepping: Warning"):
        fixed_points.run_sweeps(tmp_path, tmp_path / "h", tmp_path / "n", tmp_path / "o", 1.8, 0.5,
                                {1: (1.8, 0)}, False, [(1, 0, 1.8, 0.9)])


# sweep files

def test_read_sweep(tmp_path):
    path = tmp_path / "sweep1"
    path.write_text("v-sweep a b c\n0 1.8 1.7 0.1\n0.9 0.9 0.5 1.0\n1.8 0 0.1 1.7\n")
    rows = fixed_points.read_sweep(path, 4, 3)
    assert rows[1].tolist() == [0.9, 0.9, 0.5, 1.0]


@pytest.mark.parametrize("text, message", [
    ("v-sweep a b c\n0 1.8 1.7 0.1\n0.9 0.9 0.5\n", "garbled"),
    ("v-sweep a b c\n0 1.8 1.7 0.1\n0.9 0.9 nan 1\n", "garbled"),
    ("v-sweep a b c\n0 1.8 1.7 0.1\n0.9 oops 0.5 1\n", "garbled"),
    ("v-sweep a b c\n0 1.8 1.7 0.1\n", "1 rows where the sweep has 3"),
])
def test_read_sweep_refuses(tmp_path, text, message):
    path = tmp_path / "sweep1"
    path.write_text(text)
    with pytest.raises(fixed_points.FixedPointError, match=message):
        fixed_points.read_sweep(path, 4, 3)


def test_read_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(fixed_points.FixedPointError, match="no sweep written"):
        fixed_points.read_sweep(tmp_path / "sweep1", 4, 3)


# opened netlists

def test_schematic_opens_at_each_stage_input():
    opened, flat = fixed_points.open_netlist(vco.SCHEMATIC.read_text())
    assert not flat
    assert "Xstage1 FPIN3 RING1 VDD VSS VCON VBN VBP delay_stage" in opened
    assert "Xstage2 FPIN1 RING2 VDD VSS VCON VBN VBP delay_stage" in opened
    assert "Xoutput_n_1_1 OUT FPIN1 output_n_1_s1 VSS sky130_fd_pr__nfet_01v8" in opened
    assert opened.startswith(".subckt vco_open VDD VSS VCON OUT SW SWS FPIN1 FPIN2 FPIN3\n")
    assert fixed_points.stage_input(1) == "FPIN3" and fixed_points.stage_input(2) == "FPIN1"


FLAT = """.subckt vco VDD VSS VCON OUT SW SWS
X0 xstage1_N1 RING3 xstage1_R1 VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4
+ as=0.1 ps=1.4 w=0.42 l=0.5
X1 xstage2_N1 RING1__2 xstage2_R1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X2 xstage3_N1 RING2 xstage3_R1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X3 RING1 xstage1_N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X4 xstage1_N2 xstage1_N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
X5 xstage2_N2 xstage2_N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
X6 xstage3_N2 xstage3_N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
R0 RING1 RING1__2 12.5
C0 RING1 VSS 0.2f
.ends
"""


def test_flat_netlist_opens_gates_and_their_pieces():
    opened, flat = fixed_points.open_netlist(FLAT)
    print(opened)
    assert flat
    assert "X0 xstage1_N1 FPIN3 xstage1_R1 VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42" \
        in opened
    assert "X1 xstage2_N1 FPIN1 xstage2_R1 VDD" in opened
    assert "X3 RING1 xstage1_N2 VSS VSS" in opened
    assert "R0 RING1 RING1__2 12.5" in opened
    assert fixed_points.probes(flat, 2) == ("xdut.xstage2_n1", "xdut.xstage2_n2")


def test_open_refuses_a_netlist_without_the_vco():
    with pytest.raises(fixed_points.FixedPointError, match="no subcircuit vco"):
        fixed_points.open_netlist(".subckt other A\n.ends\n")


def test_open_refuses_a_ring_net_with_no_gate():
    text = FLAT.replace("X2 xstage3_N1 RING2 ", "X2 xstage3_N1 VSS ")
    with pytest.raises(fixed_points.FixedPointError, match="no gate on RING2"):
        fixed_points.open_netlist(text)
