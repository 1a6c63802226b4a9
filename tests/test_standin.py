# VCO stand-in: the writer, the runner's figures and its CPU times

import math
import pathlib

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import fixed_points, standin, vco

VCO = (".subckt vco VDD VSS VCON OUT SW SWS\n"
       "Xbias VDD VSS VBN VBP delay_bias\n"
       "Xstage1 RING3 RING1 VDD VSS VCON VBN VBP delay_stage\n"
       "Xstage2 RING1 RING2 VDD VSS VCON VBN VBP delay_stage\n"
       "Xstage3 RING2 RING3 VDD VSS VCON VBN VBP delay_stage\n"
       "Xswitch_n_1 SW OUT SWS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
       ".ends vco\n")
SCHEMATIC_STAGE = (".subckt delay_stage IN OUT VDD VSS VCON VBN VBP\n"
                   "Xschematic_1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"
                   ".ends delay_stage\n")
SCHEMATIC_BIAS = (".subckt delay_bias VDD VSS VBN VBP\n"
                  "Xschematic_2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"
                  ".ends delay_bias\n")
EXTRACTED_STAGE = ("* delay_stage, extracted by Magic\n"
                   ".subckt delay_stage IN OUT VDD VSS VCON VBN VBP\n"
                   "X0 OUT__label5xt1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"
                   "Rw1 OUT__label5xt1 OUT 12.5\n"
                   "C1 OUT VSS 0.21f\n"
                   ".ends delay_stage\n")
EXTRACTED_BIAS = ("* delay_bias, extracted by Magic\n"
                  ".subckt delay_bias VDD VSS VBN VBP\n"
                  "X0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"
                  ".ends delay_bias\n")
SHARES = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]


def write_cells(folder, schematic=None):
    """A schematic of the VCO and the extracted stage and bias, in folder/extracted."""
    path = folder / "vco.spice"
    path.write_text("* a schematic\n\n" + (SCHEMATIC_BIAS + "\n" + SCHEMATIC_STAGE + "\n" + VCO
                                          if schematic is None else schematic))
    extracted = folder / "extracted"
    extracted.mkdir()
    (extracted / "delay_stage.spice").write_text(EXTRACTED_STAGE)
    (extracted / "delay_bias.spice").write_text(EXTRACTED_BIAS)
    return path, extracted


def one_line(error):
    text = str(error)
    print(f"fails with: {text}")
    assert "\n" not in text
    return text


# Writer

def test_writer_keeps_the_vco_and_swaps_the_cells(tmp_path):
    print("writes the stand-in from a hand-written schematic and extraction")
    schematic, extracted = write_cells(tmp_path)
    path = standin.write(schematic, extracted, tmp_path / "standin" / "vco.spice")
    text = path.read_text()
    assert text.splitlines()[0] == standin.FIRST_LINE
    assert "generated" in text.splitlines()[0].lower() and "never committed" in text.splitlines()[0]

    # the vco comes through as written
    assert VCO in text
    assert EXTRACTED_STAGE in text and EXTRACTED_BIAS in text
    assert "Xschematic" not in text
    found = standin.subcircuits(text)
    assert sorted(found) == ["delay_bias", "delay_stage", "vco"]
    assert found["vco"] == VCO
    assert not list(tmp_path.glob("standin/*.partial"))


def test_writer_keeps_another_subcircuit(tmp_path):
    print("keeps a subcircuit of the schematic that was not extracted")
    other = ".subckt buffer A Y VDD VSS\nX1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\n.ends buffer\n"
    schematic, extracted = write_cells(tmp_path, SCHEMATIC_STAGE + other + VCO)
    text = standin.standin(schematic, extracted)
    assert other in text and VCO in text
    assert "Xschematic" not in text


@pytest.mark.parametrize("name", ["delay_stage", "delay_bias"])
def test_writer_refuses_a_missing_extraction(tmp_path, name):
    print(f"refuses an extraction without {name}")
    schematic, extracted = write_cells(tmp_path)
    (extracted / f"{name}.spice").unlink()
    with pytest.raises(standin.StandinError) as caught:
        standin.standin(schematic, extracted)
    text = one_line(caught.value)
    assert str(extracted / f"{name}.spice") in text and "make vco-standin" in text


def test_writer_refuses_a_cut_extraction(tmp_path):
    print("refuses an extracted stage without .ends")
    schematic, extracted = write_cells(tmp_path)
    (extracted / "delay_stage.spice").write_text(EXTRACTED_STAGE.replace(".ends delay_stage\n", ""))
    with pytest.raises(standin.StandinError) as caught:
        standin.standin(schematic, extracted)
    assert "no .ends" in one_line(caught.value)


@pytest.mark.parametrize("schematic", [
    SCHEMATIC_BIAS + SCHEMATIC_STAGE,
    SCHEMATIC_BIAS + SCHEMATIC_STAGE + VCO.replace("vco VDD", "vcox VDD"),
    SCHEMATIC_BIAS + SCHEMATIC_STAGE + VCO.replace(".ends vco\n", ""),
], ids=["no vco", "another name", "no ends"])
def test_writer_refuses_a_schematic_without_the_vco(tmp_path, schematic):
    print("refuses a schematic without the vco subcircuit")
    path, extracted = write_cells(tmp_path, schematic)
    with pytest.raises(standin.StandinError) as caught:
        standin.standin(path, extracted)
    text = one_line(caught.value)
    assert str(path) in text and "no subcircuit vco" in text and "make vco-standin" in text


def test_write_command_fails_in_one_line(tmp_path, monkeypatch, capsys):
    print("the write command names the missing file and make vco-standin")
    schematic, extracted = write_cells(tmp_path)
    (extracted / "delay_stage.spice").unlink()
    monkeypatch.setattr(vco, "SCHEMATIC", schematic)
    monkeypatch.setattr(standin, "EXTRACTED", extracted)
    monkeypatch.setattr(standin, "STANDIN", tmp_path / "standin" / "vco.spice")
    assert standin.main(["write"]) == 1
    err = capsys.readouterr().err
    print(err)
    assert err.count("\n") == 1 and "make vco-standin" in err and "delay_stage.spice" in err
    assert not (tmp_path / "standin" / "vco.spice").exists()


def test_runner_refuses_a_missing_standin(tmp_path, capsys):
    print("the sweep names make vco-standin when the stand-in is missing")
    assert standin.main(["sweep", "--netlist", str(tmp_path / "vco.spice"), "--runs", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert err.count("\n") == 1 and "make vco-standin" in err


# Figures

@pytest.mark.parametrize("currents", [[0.4, 0.9, 0.5], [0.9, 0.4, 0.5], [0.5, 0.4, 0.9]])
def test_largest_current_in_any_order(currents):
    print(f"largest of {currents}")
    assert standin.largest_current([{"iavg_na": value} for value in currents]) == 0.9


@pytest.mark.parametrize("points", [[], [{"iavg_na": 0.4}, {}], [{"iavg_na": math.nan}],
                                    [{"iavg_na": "0.4"}], [{"iavg_na": True}]],
                         ids=["none", "missing", "nan", "text", "bool"])
def test_largest_current_refuses(points):
    print(f"refuses {points}")
    with pytest.raises(standin.StandinError):
        standin.largest_current(points)


# Runner, with the benches replaced by a stand-in function

def fake_points(scale, currents):
    return [{"share": share, "vcon_v": share * 1.8, "freq_hz": scale * (1 + share), "iavg_na": current}
            for share, current in zip(SHARES, currents)]


def fake_runs(monkeypatch, failing=None):
    """Replace the VCO bench: the stand-in runs 10 % slower and draws more at one point."""
    def run_condition(bench, condition, folder, seed=None, netlist=None):
        folder.mkdir(parents=True, exist_ok=True)
        standin_run = folder.parent.name == "standin"
        if folder.parent.name == failing:
            raise spice.SimulationError(f"{folder}/{bench}.sp: timestep too small")
        (folder / f"{bench}.cpu").write_text("40.0\n" if standin_run else "4.0\n")
        currents = [1.0, 1.2, 1.1, 1.0, 1.0, 0.9, 0.8]
        if standin_run:
            currents = [1.0, 1.1, 1.3, 1.0, 1.0, 0.9, 0.8]
        if bench == "mc":
            return [{"share": 0.5, "freq_hz": (0.9 if standin_run else 1.0) * (2 + 0.1 * (seed % 3))}]
        return fake_points(0.9 if standin_run else 1.0, currents)
    monkeypatch.setattr(vco, "run_condition", run_condition)


def test_sweep_table(tmp_path, monkeypatch, capsys):
    schematic, extracted = write_cells(tmp_path)
    netlist = standin.write(schematic, extracted, tmp_path / "standin.spice")
    fake_runs(monkeypatch)
    print("runs a sweep at tt and ff with the bench replaced")
    assert standin.main(["sweep", "--netlist", str(netlist), "--corners", "tt", "ff",
                         "--runs", str(tmp_path / "runs")]) == 0
    out = capsys.readouterr().out
    print(out)
    rows = [line for line in out.splitlines() if line.startswith("| tt |")]
    assert len(rows) == 2
    cells = [cell.strip() for cell in rows[0].strip("|").split("|")]
    assert cells[1] == cells[2] and cells[3] == "+0.0000"
    assert cells[7:10] == ["1.2000", "1.3000", "+8.3 %"]
    assert rows[1].split("|")[2:5] == [" 4.0 ", " 40.0 ", " 10.0 "]


def test_mc_table(tmp_path, monkeypatch, capsys):
    schematic, extracted = write_cells(tmp_path)
    netlist = standin.write(schematic, extracted, tmp_path / "standin.spice")
    fake_runs(monkeypatch)
    print("runs three mismatch samples with the bench replaced")
    assert standin.main(["mc", "--netlist", str(netlist), "--samples", "3", "--runs", str(tmp_path / "runs")]) == 0
    out = capsys.readouterr().out
    print(out)

    # seeds 1, 2 and 3 give 2.1, 2.2 and 2.0 Hz on the schematic, sigma/mean 0.1 / 2.1
    row = next(line for line in out.splitlines() if line.startswith("| tt | 3 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2:5] == ["2.1000", "1.8900", "-10.0 %"]
    assert float(cells[5]) == pytest.approx(0.1 / 2.1, abs=1e-4)
    assert cells[5] == cells[6]
    assert "stand-in: 40.0 CPU s a sample on average" in out


@pytest.mark.parametrize("bench, arguments", [("sweep", ["--corners", "tt"]), ("mc", ["--samples", "2"])])
def test_a_failed_run_fails_the_command(tmp_path, monkeypatch, capsys, bench, arguments):
    schematic, extracted = write_cells(tmp_path)
    netlist = standin.write(schematic, extracted, tmp_path / "standin.spice")
    fake_runs(monkeypatch, failing="standin")
    print(f"a failed stand-in run fails the {bench} command")
    assert standin.main([bench, "--netlist", str(netlist), "--runs", str(tmp_path / "runs")] + arguments) == 1
    captured = capsys.readouterr()
    print(captured.out)
    print(captured.err)
    assert "failed on the stand-in" in captured.out
    assert "timestep too small" in captured.err


# Fixed-point search and startup bench tables

def points(*inputs, valid=True):
    return [{"inputs": [float(value) for value in point], "valid": valid} for point in inputs]


def test_search_table_compares_the_candidates():
    schematic = points((1.49, 1.48, 1.47), (0.3, 1.7, 0.2))
    results = {("ff", "schematic"): (schematic, 200.0),
               ("ff", "standin"): (points((0.3008, 1.7, 0.2), (1.4902, 1.48, 1.47)), 210.0),
               ("ff", "standin_klu"): (points((1.4902, 1.48, 1.47)), 190.0)}
    text = standin.search_table(results, ["ff"])
    print(text)
    cells = [cell.strip() for cell in text.splitlines()[-1].strip("|").split("|")]
    assert cells == ["ff", "2, 2, 1", "2, 2, 1", "0.8000", "0, 0", "0.0000", "1, 0", "200, 210, 190", "none"]


def test_search_table_names_a_failed_search():
    error = fixed_points.FixedPointError("candidate 3 (up/up/down): 2 points with no solution after stepping")
    results = {("tt_0v9", "schematic"): (points((0.45, 0.45, 0.45)), 100.0),
               ("tt_0v9", "standin"): (error, 80.0), ("tt_0v9", "standin_klu"): (points((0.45, 0.45, 0.45)), 90.0)}
    row = standin.search_table(results, ["tt_0v9"]).splitlines()[-1]
    print(row)
    assert "| 1, failed, 1 |" in row and "standin: candidate 3 (up/up/down): 2 points" in row


BENCH_OUTPUT = """startup: ff, 1.8 V, 27 C: searching the fixed points
fixed points: 1.8 V: 8 crossings of the coarse curves
startup: ramp: {ramp} whole periods in 0.01 to 0.06 s: 9.1, 9.2 ms
startup: rejected point 1: {point} whole periods in 0.02 to 0.07 s: 9.1, 9.2 ms
periods = {least}
"""


@pytest.mark.parametrize("ramp, point", [(5, 4), (4, 5)])
def test_startup_row_takes_the_least_count_in_either_order(ramp, point):
    row = standin.startup_row({"output": BENCH_OUTPUT.format(ramp=ramp, point=point, least=4), "status": 0})
    assert row == {"candidates": 8, "started": {"ramp": ramp, "rejected point 1": point}, "failed": [], "least": 4}


@pytest.mark.parametrize("output, status, message", [
    (BENCH_OUTPUT.format(ramp=5, point=4, least=4).replace("8 crossings of the coarse curves", ""), 0,
     "no count of candidates"),
    (BENCH_OUTPUT.format(ramp=5, point=4, least=4).replace("periods = 4\n", ""), 0, "without printing periods"),
    (BENCH_OUTPUT.format(ramp=5, point=4, least=5), 0, "printed periods = 5"),
    ("", 1, "no count of candidates"),
])
def test_startup_row_refuses(output, status, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.startup_row({"output": output, "status": status})


def test_startup_table_shows_a_failed_case():
    output = BENCH_OUTPUT.format(ramp=5, point=4, least=4).replace(
        "periods = 4\n", "startup: fixed point 2: failed: timestep too small\nstartup: fixed point 2 failed\n")
    text = standin.startup_table({"tt": {"output": output, "status": 1, "wall": 600.0, "cpu": 1200.0}}, ["tt"])
    print(text)
    assert text.splitlines()[-1] == "| tt | 8 | 3 | none | fixed point 2 | 10.0 | 15 | 20.0 |"


def test_search_command_with_the_search_replaced(tmp_path, monkeypatch, capsys):
    schematic, extracted = write_cells(tmp_path)
    netlist = standin.write(schematic, extracted, tmp_path / "standin.spice")
    called = []

    def fake_search(header, path, vdd, folder, log=None, matrix=None):
        called.append((pathlib.Path(path).name, vdd, matrix))
        folder.mkdir(parents=True)
        (folder / "sweeps.cpu").write_text("12.5\n")
        if matrix == "klu" and vdd < 1:
            raise fixed_points.FixedPointError("coarse_up: 1 point with no solution after stepping with klu")
        return points((1.49, 1.48, 1.47))
    monkeypatch.setattr(fixed_points, "search", fake_search)
    print("runs the search command at tt and tt 0.9 V with the search replaced")
    assert standin.main(["search", "--netlist", str(netlist), "--conditions", "tt", "tt_0v9",
                         "--runs", str(tmp_path / "runs")]) == 1
    out = capsys.readouterr().out
    print(out)
    assert sorted(called, key=str) == sorted([("standin.spice", 1.8, None), ("standin.spice", 1.8, "klu"),
                                              ("vco.spice", 1.8, None), ("standin.spice", 0.9, None),
                                              ("standin.spice", 0.9, "klu"), ("vco.spice", 0.9, None)], key=str)
    assert "| tt | 1, 1, 1 | 1, 1, 1 | 0.0000 | 0, 0 | 0.0000 | 0, 0 | 12, 12, 12 | none |" in out
    assert "standin_klu: coarse_up: 1 point with no solution" in out
