# Settings and runs of ngspice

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
    """The resistor deck, which has no header and so no guard of its own, run through
    spice.run with the given .spiceinit lines."""
    return spice.run(RESISTOR.format(extra=""), folder, init=init)


def test_guard_passes_the_start_up_settings(tmp_path):
    found = guarded(tmp_path, spice.SPICEINIT)
    assert found["current"] == pytest.approx(1e-3)


def test_run_writes_the_guard_after_the_solver(tmp_path):
    guarded(tmp_path, spice.SPICEINIT)
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[1] == ".option sparse"
    assert tuple(lines[2:2 + len(spice.GUARD)]) == spice.GUARD


@pytest.mark.parametrize("behaviour, message", [
    (None, "ngbehavior is not set"),
    ("ps", "ngbehavior is ps and the sky130 models need hsa"),
    ("hs", "ngbehavior is hs and the sky130 models need hsa"),
])
def test_guard_stops_a_run_without_hsa(tmp_path, behaviour, message):
    init = [line for line in spice.SPICEINIT if "ngbehavior" not in line]
    if behaviour:
        init.append(f"set ngbehavior={behaviour}")
    with pytest.raises(spice.SimulationError, match=message):
        guarded(tmp_path, init)
    log = (tmp_path / "run.out").read_text()
    print(log.strip().splitlines()[-3:])
    assert "current =" not in log


def test_header_leaves_the_guard_to_run():
    assert ".control" not in spice.header("tt").splitlines()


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


# matrix solver

CHARGE = """charging
V1 a 0 pulse(0 1 0 1n 1n 1 2)
R1 a b 1k
C1 b 0 1n
.control
tran 0.1u 5u
let final = v(b)[length(v(b)) - 1]
echo final = $&final
.endc
.end
"""


@pytest.mark.parametrize("deck, chosen", [(RESISTOR.format(extra=""), "sparse"), (CHARGE, "klu")],
                         ids=["operating point", "transient"])
def test_solver_by_analysis(tmp_path, deck, chosen):
    print(f"expects {chosen}")
    assert spice.solver(deck, tmp_path) == chosen
    spice.run(deck, tmp_path)
    log = (tmp_path / "run.out").read_text()
    assert f"Using {spice.SOLVER_NAMES[chosen]}" in log
    assert (tmp_path / "run.sp").read_text().splitlines()[1] == f".option {chosen}"


def test_transient_result_under_klu(tmp_path):
    # a 1 V step into 1 kohm and 1 nF, 5 us later: 1 - exp(-5) = 0.99326 V
    found = spice.run(CHARGE, tmp_path)
    print(f"final {found['final']:.5f} V")
    assert found["final"] == pytest.approx(1 - 2.718281828 ** -5, rel=1e-3)


@pytest.mark.parametrize("line", [".option klu", ".options sparse", ".OPTION reltol=1e-3 KLU"])
def test_deck_that_sets_its_own_solver_fails(tmp_path, line):
    deck = CHARGE.replace("C1 b 0 1n", f"C1 b 0 1n\n{line}")
    print(f"refuses {line!r}")
    with pytest.raises(spice.SimulationError, match="sets the solver itself"):
        spice.run(deck, tmp_path)


# the solver from what ngspice reads: a transient in an included file counts

CHARGE_CIRCUIT = "V1 a 0 pulse(0 1 0 1n 1n 1 2)\nR1 a b 1k\nC1 b 0 1n\n"
# meas, because an echo of a vector's value came back empty from an included .control
CHARGE_CONTROL = ".control\ntran 0.1u 5u\nmeas tran final find v(b) at=5u\n.endc\n"


def test_transient_in_an_included_file_runs_klu(tmp_path):
    (tmp_path / "points.inc").write_text(CHARGE_CONTROL)
    deck = "charging, analysis included\n" + CHARGE_CIRCUIT + ".include points.inc\n.end\n"
    assert spice.solver(deck, tmp_path) == "klu"
    found = spice.run(deck, tmp_path)
    log = (tmp_path / "run.out").read_text()
    print(f"final {found['final']:.5f} V, {spice.SOLVER_USED.findall(log)}")
    assert found["final"] == pytest.approx(1 - 2.718281828 ** -5, rel=1e-3)
    assert spice.SOLVER_USED.findall(log) == ["KLU"]


def test_include_with_only_dc_runs_sparse(tmp_path):
    (tmp_path / "load.inc").write_text("R2 a 0 1k\n")
    deck = RESISTOR.format(extra="").replace("R1 a 0 1k\n", "R1 a 0 1k\n.include load.inc\n")
    assert spice.solver(deck, tmp_path) == "sparse"
    found = spice.run(deck, tmp_path)
    assert found["current"] == pytest.approx(2e-3)
    assert spice.SOLVER_USED.findall((tmp_path / "run.out").read_text()) == ["SPARSE"]


@pytest.mark.parametrize("line", [".include none.inc", ".inc 'none.inc'", '.INCLUDE "sub/none.inc"'])
def test_missing_include_fails_before_ngspice(tmp_path, line):
    deck = CHARGE.replace("C1 b 0 1n", f"C1 b 0 1n\n{line}")
    with pytest.raises(spice.SimulationError, match=r"the deck includes (sub/)?none\.inc, which is not a file") as error:
        spice.run(deck, tmp_path)
    assert not (tmp_path / "run.out").exists()
    # the run's folder is also beside the deck, so it is named once
    assert str(error.value).count(str(tmp_path)) == 1


def test_missing_nested_include_names_its_includer(tmp_path):
    (tmp_path / "outer.inc").write_text(".include inner.inc\n")
    deck = RESISTOR.format(extra="").replace("R1 a 0 1k\n", "R1 a 0 1k\n.include outer.inc\n")
    with pytest.raises(spice.SimulationError, match=r"outer\.inc includes inner\.inc, which is not a file"):
        spice.solver(deck, tmp_path)


def test_nested_include_found_as_ngspice_finds_it(tmp_path):
    # ngspice 45 looks first from the folder it runs in, then beside the including file:
    # the run's folder holds a load.inc with a transient and 2 kohm, sub/ one with 4 kohm
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "outer.inc").write_text(".include load.inc\n.include deep.inc\n")
    (tmp_path / "sub" / "load.inc").write_text("R2 a 0 4k\n")
    (tmp_path / "sub" / "deep.inc").write_text("R3 a 0 1meg\n")
    (tmp_path / "load.inc").write_text("R2 a 0 2k\n.control\ntran 1u 2u\n.endc\n")
    deck = RESISTOR.format(extra="").replace("R1 a 0 1k\n", "R1 a 0 1k\n.include sub/outer.inc\n")
    read = [path for path, _ in spice.included(deck, tmp_path)]
    print(f"read {read}")
    assert read == [None, tmp_path / "sub" / "outer.inc", tmp_path / "load.inc", tmp_path / "sub" / "deep.inc"]
    assert spice.solver(deck, tmp_path) == "klu"
    found = spice.run(deck, tmp_path)
    assert found["current"] == pytest.approx(1e-3 + 0.5e-3 + 1e-6)


def test_library_section_file_is_followed(tmp_path):
    # a .lib FILE SECTION is followed like an include; a one-word .lib opens a section
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "points.lib").write_text(".lib run\n" + CHARGE_CONTROL + ".endl run\n")
    (tmp_path / "sub" / "outer.inc").write_text(".lib points.lib run\n")
    deck = "charging\n" + CHARGE_CIRCUIT + ".include sub/outer.inc\n.end\n"
    assert spice.solver(deck, tmp_path) == "klu"
    found = spice.run(deck, tmp_path)
    assert found["final"] == pytest.approx(1 - 2.718281828 ** -5, rel=1e-3)
    with pytest.raises(spice.SimulationError, match=r"outer\.inc includes gone\.lib, which is not a file"):
        (tmp_path / "sub" / "outer.inc").write_text(".lib gone.lib run\n")
        spice.solver(deck, tmp_path)


def test_included_file_that_sets_its_own_solver_fails(tmp_path):
    (tmp_path / "points.inc").write_text(".option sparse\n" + CHARGE_CONTROL)
    deck = "charging\n" + CHARGE_CIRCUIT + ".include points.inc\n.end\n"
    with pytest.raises(spice.SimulationError, match=r"points\.inc sets the solver itself"):
        spice.solver(deck, tmp_path)


def test_kit_files_are_checked_not_read(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text("* a kit file is not read for analyses\n.control\ntran 1u 2u\n.endc\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    deck = RESISTOR.format(extra="").replace("R1 a 0 1k\n", f"R1 a 0 1k\n.include {kit / 'models.spice'}\n")
    assert spice.solver(deck, tmp_path) == "sparse"
    assert spice.solver(deck.replace(".include", ".lib").replace("models.spice", "models.spice tt"), tmp_path) \
        == "sparse"
    with pytest.raises(spice.SimulationError, match="not a file"):
        spice.solver(deck.replace("models.spice", "gone.spice"), tmp_path)


@pytest.mark.parametrize("log, chosen", [
    ("Circuit: resistor\ncurrent = 1e-3\n", "sparse"),
    ("Using SPARSE 1.3 as Direct Linear Solver\n", "klu"),
    ("Using KLU as Direct Linear Solver\n", "sparse"),
    ("Using KLU as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n", "klu"),
], ids=["no solver line", "sparse for klu", "klu for sparse", "both"])
def test_solver_not_taken_fails(log, chosen):
    with pytest.raises(spice.SimulationError, match="ngspice used"):
        spice.check_solver(log, chosen, "run")


def test_run_keeps_its_cpu_time(tmp_path):
    spice.run(CHARGE, tmp_path)
    seconds = spice.read_cpu(tmp_path / "run.cpu")
    print(f"cpu {seconds:.3f} s")
    assert 0 < seconds < 60


@pytest.mark.parametrize("matrix", ["sparse", "klu"])
def test_solver_chosen_for_a_comparison(tmp_path, matrix):
    found = spice.run(CHARGE, tmp_path, matrix=matrix)
    print(f"{matrix}: final {found['final']:.6f} V")
    assert f"Using {spice.SOLVER_NAMES[matrix]}" in (tmp_path / "run.out").read_text()


def test_unknown_solver_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no solver 'nosolver'"):
        spice.run(CHARGE, tmp_path, matrix="nosolver")


# CPU time of a run

def test_read_cpu(tmp_path):
    (tmp_path / "run.cpu").write_text("12.5\n")
    assert spice.read_cpu(tmp_path / "run.cpu") == 12.5


def test_read_cpu_missing(tmp_path):
    with pytest.raises(spice.SimulationError, match="no CPU time"):
        spice.read_cpu(tmp_path / "run.cpu")


@pytest.mark.parametrize("text", ["", "\n", "fast", "nan", "inf", "-1", "1.5 2.5", "1.2s"])
def test_read_cpu_garbled(tmp_path, text):
    (tmp_path / "run.cpu").write_text(text)
    print(f"refuses {text!r}")
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.read_cpu(tmp_path / "run.cpu")


def test_folder_cpu_sums_every_run(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.cpu").write_text("1.5\n")
    (tmp_path / "sweeps.cpu").write_text("2.25\n")
    assert spice.folder_cpu(tmp_path) == pytest.approx(3.75)


def test_folder_cpu_refuses_a_garbled_file(tmp_path):
    (tmp_path / "run.cpu").write_text("fast\n")
    with pytest.raises(spice.SimulationError, match="garbled CPU time"):
        spice.folder_cpu(tmp_path)
