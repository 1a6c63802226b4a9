# Layout check against drawn cases

import subprocess
import sys

import klayout.db as kdb
import pytest

from abbmatchcells import draw, library
from abbmatchcells.checks import layout_check
from abbmatchcells.checks.layout_check import Branch, Device
from cases import layout_cases


def check(case, tmp_path):
    print(f"case {case}")
    path = layout_cases.build(case, tmp_path)
    return layout_check.check_cell(path, case)


def reasons(result):
    return "\n".join(result.reasons)


# Drawn cells that must pass
@pytest.mark.parametrize("case", ["pair_row", "pair_two_rows", "pfet_well_ring", "diode_row",
                                  "shift_10nm"])
def test_good_case(case, tmp_path):
    result = check(case, tmp_path)
    assert result.passed, reasons(result)
    assert any("matched" in line for line in result.lines)


def test_pair_row_report(tmp_path):
    lines = "\n".join(check("pair_row", tmp_path).lines)
    assert "devices: 6 nfet, 0 pfet" in lines
    assert "substrate ring" in lines and "6 devices inside" in lines
    assert "branch DA: 2 devices" in lines and "branch DB: 2 devices" in lines
    assert "reference DA (first by name)" in lines
    assert "left end dummy" in lines and "right end dummy" in lines


def test_two_rows_have_dummies_in_each_row(tmp_path):
    rows = [line for line in check("pair_two_rows", tmp_path).lines if "row y" in line]
    assert len(rows) == 2
    assert all("left end dummy" in row and "right end dummy" in row for row in rows)


# A shifted unit moves its branch's centroid by 50 nm, or 25 nm over two rows
def assert_one_offset(result, branch, reference, offset):
    """The check fails with one reason: branch's centroid off the reference's by offset nm in x."""
    assert not result.passed
    assert len(result.reasons) == 1
    assert f"branch {branch}" in result.reasons[0] and f"reference {reference}" in result.reasons[0]
    assert f"({offset}, +0.0) nm" in result.reasons[0]


@pytest.mark.parametrize("case, offset", [
    ("shift_a", "+50.0"),
    ("shift_b", "-50.0"),
    ("shift_a_two_rows", "+25.0"),
])
def test_shifted_unit(case, offset, tmp_path):
    assert_one_offset(check(case, tmp_path), "DB", "DA", offset)


def test_shift_just_past_limit(tmp_path):
    result = check("shift_15nm", tmp_path)
    assert not result.passed
    assert "(+7.5, +0.0) nm" in reasons(result)


def test_shift_at_limit(tmp_path):
    result = check("shift_10nm", tmp_path)
    assert result.passed, reasons(result)
    assert any("offset (+5.0, +0.0) nm" in line for line in result.lines)


@pytest.mark.parametrize("case, side", [("no_left_dummy", "left"), ("no_right_dummy", "right")])
def test_missing_dummy(case, side, tmp_path):
    result = check(case, tmp_path)
    assert not result.passed
    assert len(result.reasons) == 1
    assert f"missing dummy at the {side} end" in result.reasons[0]


def test_ring_with_gap(tmp_path):
    result = check("ring_gap", tmp_path)
    assert not result.passed
    assert len(result.reasons) == 6
    assert all("not inside a closed substrate ring" in reason for reason in result.reasons)


def test_pfets_without_well_ring(tmp_path):
    result = check("pfet_no_well_ring", tmp_path)
    assert not result.passed
    assert result.reasons
    assert all("no closed n-well ring" in reason for reason in result.reasons)


def test_pfets_with_well_ring(tmp_path):
    result = check("pfet_well_ring", tmp_path)
    assert result.passed, reasons(result)
    assert any("n-well ring" in line and "6 of 6 pfets inside" in line for line in result.lines)


# The reference is the diode-connected branch REF, though OUT sorts first
@pytest.mark.parametrize("case, offset", [
    ("diode_shift_reference", "+50.0"),
    ("diode_shift_other", "-50.0"),
])
def test_diode_reference(case, offset, tmp_path):
    result = check(case, tmp_path)
    assert any("reference REF (diode-connected)" in line for line in result.lines)
    assert_one_offset(result, "OUT", "REF", offset)


def test_no_devices(tmp_path):
    result = check("ring_only", tmp_path)
    assert not result.passed
    assert "no devices found" in reasons(result)


# Unreadable input
@pytest.mark.parametrize("builder, message", [
    (layout_cases.build_empty, "is empty"),
    (layout_cases.build_garbled, "not a GDS file"),
    (layout_cases.build_truncated, "can't read"),
    (layout_cases.build_renamed, "no top cell cell_x (top cells: other)"),
])
def test_bad_file(builder, message, tmp_path):
    print(f"case {builder.__name__}")
    path = builder(tmp_path, "cell_x")
    result = layout_check.check_cell(path, "cell_x")
    assert not result.passed
    assert message in reasons(result)


def test_missing_file(tmp_path):
    print("case missing file")
    result = layout_check.check_cell(tmp_path / "cell_x.gds", "cell_x")
    assert not result.passed
    assert "no GDS file" in reasons(result)


def test_crash_fails(tmp_path, monkeypatch):
    print("case crash in extraction")

    def broken(layout, cell):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(layout_check, "extract", broken)
    path = layout_cases.build("pair_row", tmp_path)
    result = layout_check.check_cell(path, "pair_row")
    assert not result.passed
    assert "check crashed: ZeroDivisionError: planted" in reasons(result)


# Helpers with numbers
def test_centroid_weights_in_both_orders():
    print("case centroid")
    points = [(0, 0, 1), (100, 40, 3)]
    assert layout_check.centroid(points) == (75, 30)
    assert layout_check.centroid(points[::-1]) == (75, 30)
    with pytest.raises(ValueError):
        layout_check.centroid([])


@pytest.mark.parametrize("offset, good", [
    ((4, 0), True),
    ((0, -4), True),
    ((5, -5), True),
    ((6, 0), False),
    ((-6, 0), False),
    ((0, 6), False),
    ((0, -6), False),
    ((4, 6), False),
])
def test_limit(offset, good):
    print(f"case offset {offset} nm")
    assert layout_check.within_limit(offset) is good


def test_limit_from_centroids():
    print("case centroids 4 nm and 6 nm apart")
    reference = layout_check.centroid([(0, 0, 1), (1000, 0, 1)])
    near = layout_check.centroid([(4, 0, 1), (1004, 0, 1)])
    far = layout_check.centroid([(6, 0, 1), (1006, 0, 1)])
    assert layout_check.within_limit([a - b for a, b in zip(near, reference)])
    assert not layout_check.within_limit([a - b for a, b in zip(far, reference)])


NAMES = {1: "S", 2: "DA", 3: "DB", 4: "ZZ"}


@pytest.mark.parametrize("touches, source", [
    ({1: 4, 2: 2}, 1),
    ({1: 2, 2: 4}, 2),
    ({1: 3, 4: 3}, 1),
])
def test_source_in_both_orders(touches, source):
    print(f"case source from {touches}")
    first, second = touches
    drain = second if source == first else first
    assert layout_check.pick_source((first, second), touches, NAMES) == (source, drain)
    assert layout_check.pick_source((second, first), touches, NAMES) == (source, drain)


def test_reference_in_both_orders():
    print("case reference")
    plain = [Branch(2), Branch(3)]
    assert layout_check.pick_reference(plain, NAMES).net == 2
    assert layout_check.pick_reference(plain[::-1], NAMES).net == 2
    diode = [Branch(2), Branch(3, diode=True)]
    assert layout_check.pick_reference(diode, NAMES).net == 3
    assert layout_check.pick_reference(diode[::-1], NAMES).net == 3
    both = [Branch(3, diode=True), Branch(2, diode=True)]
    assert layout_check.pick_reference(both, NAMES).net == 2


def test_unique_names():
    print("case names shared by separate nets")
    assert layout_check.unique_names({1: "X", 2: "X", 3: "Y"}) == {1: "X#1", 2: "X#2", 3: "Y"}


def device(name, x, diffusion, gate=9):
    region = kdb.Region(kdb.Box(x, 0, x + 500, 1000))
    return Device(name, "nfet", 1000, 500, diffusion, gate, region, region.area(),
                  (x + 250, 500))


def test_groups_with_swapped_diffusions():
    print("case fingers with source and drain swapped")
    names = {1: "S", 2: "DA", 3: "DB", 7: "VSUB", 9: "G"}
    devices = [
        device("M1", 0, (7, 7), gate=7),
        device("M2", 1000, (1, 2)),
        device("M3", 2000, (3, 1)),
        device("M4", 3000, (1, 3)),
        device("M5", 4000, (2, 1)),
        device("M6", 5000, (7, 7), gate=7),
    ]
    groups = layout_check.matched_groups(devices, names)
    assert len(groups) == 1
    size, source, branches = groups[0]
    assert size == ("nfet", 1000, 500) and source == 1
    assert [branch.net for branch in branches] == [2, 3]
    assert [len(branch.devices) for branch in branches] == [2, 2]
    assert branches[0].centroid == branches[1].centroid == (2750, 500)


# Command line
def run(*arguments):
    command = [sys.executable, "-m", "abbmatchcells.checks.layout_check", *arguments]
    completed = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(completed.stdout)
    return completed.returncode, completed.stdout.strip().splitlines()


@pytest.mark.parametrize("case, status, last", [
    ("pair_row", 0, "layout check: PASS (1 cells)"),
    ("no_left_dummy", 1, "layout check: FAIL (1 of 1 cells)"),
])
def test_command_line(case, status, last, tmp_path):
    print(f"case command line on {case}")
    layout_cases.build(case, tmp_path, cell="nfet_group_ring")
    code, lines = run("--gds", str(tmp_path), "nfet_group_ring")
    assert code == status
    assert lines[-1] == last


def test_unknown_cell(tmp_path, capsys):
    print("case unknown cell")
    assert layout_check.main(["--gds", str(tmp_path), "nokit"]) == 1
    output = capsys.readouterr().out
    assert "nokit is not a library cell" in output
    assert output.strip().splitlines()[-1] == "layout check: FAIL (1 of 1 cells)"


def test_missing_folder(tmp_path, capsys):
    print("case missing folder")
    assert layout_check.main(["--gds", str(tmp_path / "none")]) == 1
    output = capsys.readouterr().out
    count = len(layout_check.library.CELLS) + len(layout_check.views.LAYOUTS)
    assert output.strip().splitlines()[-1] == f"layout check: FAIL ({count} of {count} cells)"


def test_usage():
    print("case no --gds")
    with pytest.raises(SystemExit) as stop:
        layout_check.main([])
    assert stop.value.code == 2


@pytest.mark.parametrize("name", list(library.CELLS))
def test_library_cell_passes(name, tmp_path):
    primitive = library.build(name)
    draw.write_gds(primitive.layout, primitive.cell, tmp_path / f"{name}.gds")
    result = layout_check.check_cell(tmp_path / f"{name}.gds", name)
    assert result.passed, result.reasons
