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


def fake_sweeps(monkeypatch, logs):
    """spice.run replaced: each solver writes its log and a sweep of three points."""
    ran = []

    def fake_run(deck, folder, name, matrix=None):
        chosen = matrix or fixed_points.spice.solver(deck, folder)
        ran.append((name, chosen))
        (folder / f"{name}.out").write_text(logs[chosen])
        (folder / "sweep1").write_text("in a b c\n" + "".join(f"{x} {1.8 - x} 0.1 0.2\n" for x in (0, 0.9, 1.8)))
        return {}
    monkeypatch.setattr(fixed_points.spice, "run", fake_run)
    return ran


def sweep_once(tmp_path, matrix=None, log=None):
    for name in "hno":
        (tmp_path / name).write_text("* empty\n")
    return fixed_points.run_sweeps(tmp_path, tmp_path / "h", tmp_path / "n", tmp_path / "o", 1.8, 0.5,
                                   {1: (1.8, 0)}, False, [(1, 0, 1.8, 0.9)], matrix=matrix, log=log)


def test_run_refuses_a_log_with_failed_stepping(tmp_path, monkeypatch):
    ran = fake_sweeps(monkeypatch, {"sparse": UNSOLVED, "klu": UNSOLVED})
    with pytest.raises(fixed_points.FixedPointError,
                       match="1 point with no solution after stepping with sparse: Warning.*, and 1 point .* klu"):
        sweep_once(tmp_path)
    assert ran == [("sweeps", "sparse"), ("sweeps_klu", "klu")]


def test_run_takes_the_fallback_that_solves_every_point(tmp_path, monkeypatch):
    ran = fake_sweeps(monkeypatch, {"sparse": SOLVED + UNSOLVED, "klu": SOLVED})
    lines = []
    rows = sweep_once(tmp_path, log=lines.append)
    print("\n".join(lines))
    assert ran == [("sweeps", "sparse"), ("sweeps_klu", "klu")]
    assert rows[1][:, 1] == pytest.approx([1.8, 0.9, 0.0])
    assert "running the sweeps again with klu" in lines[0] and "klu solved every point" in lines[1]


def test_run_with_a_forced_solver_has_no_fallback(tmp_path, monkeypatch):
    ran = fake_sweeps(monkeypatch, {"sparse": UNSOLVED, "klu": SOLVED})
    with pytest.raises(fixed_points.FixedPointError, match="with sparse"):
        sweep_once(tmp_path, matrix="sparse")
    assert ran == [("sweeps", "sparse")]


def test_run_that_solves_needs_no_fallback(tmp_path, monkeypatch):
    ran = fake_sweeps(monkeypatch, {"sparse": SOLVED, "klu": UNSOLVED})
    sweep_once(tmp_path)
    assert ran == [("sweeps", "sparse")]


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


# candidates of two searches paired

def found(*inputs):
    return [{"inputs": [float(value) for value in point]} for point in inputs]


def test_match_pairs_the_nearest_candidates():
    reference = found((1.49, 1.48, 1.47), (0.30, 1.70, 0.20))
    other = found((0.3004, 1.70, 0.2001), (1.4906, 1.48, 1.47))
    pairs, alone, extra = fixed_points.match(reference, other)
    print(pairs)
    assert [(i, j) for i, j, _ in pairs] == [(0, 1), (1, 0)]
    assert [distance for _, _, distance in pairs] == pytest.approx([0.6e-3, 0.4e-3])
    assert alone == [] and extra == []


@pytest.mark.parametrize("order", [0, 1])
def test_match_takes_the_nearer_of_two_in_either_order(order):
    near, far = (1.4905, 1.48, 1.47), (1.4950, 1.48, 1.47)
    other = found(near, far) if order == 0 else found(far, near)
    pairs, alone, extra = fixed_points.match(found((1.49, 1.48, 1.47)), other)
    assert pairs == [(0, order, pytest.approx(0.5e-3))]
    assert extra == [1 - order] and alone == []


@pytest.mark.parametrize("offset, paired", [(0.0199, True), (0.0201, False)])
def test_match_window(offset, paired):
    pairs, alone, extra = fixed_points.match(found((1.0, 1.0, 1.0)), found((1.0, 1.0 + offset, 1.0)))
    assert bool(pairs) == paired and bool(alone) == (not paired) and bool(extra) == (not paired)


@pytest.mark.parametrize("points", [[{"inputs": [1.0, 1.0]}], [{"inputs": [1.0, float("nan"), 1.0]}], [{}],
                                    [RuntimeError("search failed")]])
def test_match_refuses_a_garbled_point(points):
    with pytest.raises(fixed_points.FixedPointError, match="has no 3 inputs"):
        fixed_points.match(found((1.0, 1.0, 1.0)), points)


def test_match_of_no_candidates():
    assert fixed_points.match([], found((1.0, 1.0, 1.0))) == ([], [], [0])


def test_failed_points_are_counted_by_point():
    text = SOLVED + UNSOLVED + "Note: Transient op started\nNote: Transient op finished successfully\n" + SOLVED \
        + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" + SOLVED
    points = fixed_points.failed_points(text)
    print(points)
    assert len(points) == 2
    assert points[1] == ["Warning: Dynamic gmin stepping failed"]


def test_a_long_failure_shows_six_lines():
    points = fixed_points.failed_points(UNSOLVED * 5)
    text = fixed_points._failures("sparse", points)
    print(text)
    assert text.startswith("5 points with no solution after stepping with sparse: ")
    assert text.count("Warning") == 6
