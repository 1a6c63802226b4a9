# Settings and runs of ngspice

import os
import subprocess

import pytest

from abbmatchcells import spice

RESISTOR = """resistor
V1 a 0 1
R1 a 0 1k
.control
op
let current = -i(v1)
echo current = $&current
{extra}
.endc
.end
"""


def test_figures():
    log = "\n".join([
        "Circuit: resistor",
        "td_ms_p4 = 115.044",
        "ivcon_na_p4 = 2.47089E-06",
        "  offset = -3e-3  ",
        "gain = +12",
        "share = .5",
        "TD_MS_P4 = 116.5",
        "td_ms_p4 = 117.25",
        "note = 1.5 ms",
        "count = nan",
        "x == 4",
        "= 3",
        "Warning: value = 2 is ignored",
    ])
    found = spice.figures(log)
    print(f"figures: {found}")
    assert found == {"td_ms_p4": 117.25, "ivcon_na_p4": 2.47089e-06, "offset": -3e-3,
                     "gain": 12.0, "share": 0.5}


def test_figures_of_nothing():
    assert spice.figures("") == {}


def test_unknown_process():
    with pytest.raises(ValueError, match="nokit"):
        spice.header("nokit")


def test_option_override():
    configured = spice.options()
    changed = spice.options(abstol="5e-18")
    print(f"configured {configured}, changed {changed}")
    assert changed["abstol"] == "5e-18"
    assert changed["abstol"] != configured["abstol"]
    assert {name: value for name, value in changed.items() if name != "abstol"} == \
        {name: value for name, value in configured.items() if name != "abstol"}


def test_header_carries_override():
    text = spice.header("tt", abstol="5e-18")
    option = [line for line in text.splitlines() if line.startswith(".option")]
    assert len(option) == 1
    assert "abstol=5e-18" in option[0].split()


def test_run(tmp_path):
    found = spice.run(RESISTOR.format(extra=""), tmp_path)
    print(f"resistor: {found}")
    assert found["current"] == pytest.approx(1e-3)
    assert (tmp_path / "run.out").is_file()


def test_run_error(tmp_path):
    deck = RESISTOR.format(extra="").replace("R1 a 0 1k", "X1 a 0 no_such_cell")
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(deck, tmp_path)


def test_run_quit(tmp_path):
    deck = RESISTOR.format(extra="quit 1")
    with pytest.raises(spice.SimulationError, match="exit 1"):
        spice.run(deck, tmp_path)


def test_run_dropped_line(tmp_path):
    deck = RESISTOR.format(extra="").replace("R1 a 0 1k", "R1 a 0 1k\nR2 a 0")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def guarded(folder, init):
    """The resistor deck behind the start-up guard, run by ngspice with the given .spiceinit lines."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = RESISTOR.format(extra="").replace("R1 a 0 1k\n", "R1 a 0 1k\n" + "\n".join(spice.GUARD) + "\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, HOME=str(folder))
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)


def test_guard_passes_the_start_up_settings(tmp_path):
    result = guarded(tmp_path / "hsa", spice.SPICEINIT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert spice.figures(result.stdout)["current"] == pytest.approx(1e-3)


@pytest.mark.parametrize("behaviour, message", [
    (None, "ngbehavior is not set"),
    ("ps", "ngbehavior is ps and the sky130 models need hsa"),
    ("hs", "ngbehavior is hs and the sky130 models need hsa"),
])
def test_guard_stops_a_run_without_hsa(tmp_path, behaviour, message):
    init = [line for line in spice.SPICEINIT if "ngbehavior" not in line]
    if behaviour:
        init.append(f"set ngbehavior={behaviour}")
    result = guarded(tmp_path / "run", init)
    log = result.stdout + result.stderr
    print(log.strip().splitlines()[-3:])
    assert result.returncode != 0
    assert message in log
    assert "current =" not in log


def test_header_carries_the_guard():
    lines = spice.header("tt").splitlines()
    start = lines.index(".control")
    assert tuple(lines[start:start + len(spice.GUARD)]) == spice.GUARD


# wrdata rows

def test_read_rows_after_a_header(tmp_path):
    path = tmp_path / "sweep"
    path.write_text("v-sweep a\n0 1.5\n0.1 1.25\n")
    print("two rows of two numbers after one header line")
    assert spice.read_rows(path, 2, skip=1) == [[0, 1.5], [0.1, 1.25]]


@pytest.mark.parametrize("text, line", [
    ("0 1.5\n0.1\n", 2), ("0 1.5\n0.1 1.25 3\n", 2), ("0 nan\n", 1), ("0 1.5\n0.1 oops\n", 2), ("\n", 1),
])
def test_read_rows_refuses(tmp_path, text, line):
    path = tmp_path / "out"
    path.write_text(text)
    print(f"refuses {text!r} at line {line}")
    with pytest.raises(ValueError, match=f"out line {line}: garbled row"):
        spice.read_rows(path, 2)


def test_read_rows_missing_file(tmp_path):
    with pytest.raises(OSError):
        spice.read_rows(tmp_path / "none", 2)
