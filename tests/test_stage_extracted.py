# Extracted stage against the schematic

import math

import pytest

from abbmatchcells.bench import fit, stage

TD_MS = [80.0, 52.0, 38.0, 30.0, 25.0, 21.5, 19.0]
TF_MS = [0.4, 0.35, 0.3, 0.25, 0.22, 0.2, 0.18]


def figures(td_ms, r2=0.985, gain=20.0):
    return {"td_ms": td_ms, "r2": r2, "gain": gain}


# Change
@pytest.mark.parametrize("schematic, extracted, figure, expected", [
    (50, 55, "td_ms", 10),
    (55, 50, "td_ms", -9.0909),
    (0.985, 0.983, "r2", -0.002),
    (0.983, 0.985, "r2", 0.002),
])
def test_change_both_ways(schematic, extracted, figure, expected):
    print(f"{figure}: {schematic} to {extracted}")
    assert stage.change(schematic, extracted, figure) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("schematic, extracted, figure", [
    (float("nan"), 50, "td_ms"),
    (50, float("nan"), "r2"),
    (50, float("inf"), "td_ms"),
    (float("-inf"), 50, "gain"),
    (None, 50, "td_ms"),
    (50, "55", "gain"),
    (True, 50, "td_ms"),
    (0, 50, "td_ms"),
    (0.0, 1.2, "gain"),
])
def test_change_refuses(schematic, extracted, figure):
    print(f"{figure}: refuses {schematic!r} to {extracted!r}")
    with pytest.raises(ValueError, match=figure):
        stage.change(schematic, extracted, figure)


# Extracted netlists
def write_cells(folder, stage_text=None):
    (folder / "delay_bias.spice").write_text(
        ".subckt delay_bias VDD VSS VBN VBP\nX1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2\n.ends\n")
    (folder / "delay_stage.spice").write_text(stage_text or
        ".subckt delay_stage IN OUT VDD VSS VCON VBN VBP\nX1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"
        ".ends\n")


def test_read_extracted_returns_both(tmp_path):
    print("reads the bias and the stage")
    write_cells(tmp_path)
    text = stage.read_extracted(tmp_path)
    assert (tmp_path / "delay_bias.spice").read_text() in text
    assert (tmp_path / "delay_stage.spice").read_text() in text
    assert text.index(".subckt delay_bias") < text.index(".subckt delay_stage")


def test_read_extracted_refuses_a_missing_file(tmp_path):
    print("refuses a folder without the stage")
    write_cells(tmp_path)
    (tmp_path / "delay_stage.spice").unlink()
    with pytest.raises(ValueError, match="no extracted delay_stage"):
        stage.read_extracted(tmp_path)


@pytest.mark.parametrize("text, message", [
    (".subckt delay_stages IN OUT VDD VSS VCON VBN VBP\nX1 OUT IN VSS VSS nfet\n.ends\n",
     "no .subckt delay_stage"),
    (".subckt delay_stage IN OUT VDD VSS VCON VBN VBP\nX1 OUT IN VSS VSS nfet\n", "no .ends"),
    (".subckt other A\n.ends\n.subckt delay_stage IN OUT VDD VSS VCON VBN VBP\nX1 OUT IN VSS VSS nfet\n",
     "no .ends"),
], ids=["wrong name", "cut short", "cut short after another"])
def test_read_extracted_refuses_a_bad_file(tmp_path, text, message):
    print(f"refuses a stage file with {message}")
    write_cells(tmp_path, text)
    with pytest.raises(ValueError, match=message):
        stage.read_extracted(tmp_path)


# Ring figures
def test_ring_figures_at_tt():
    print("Td at 0.5 VDD, R2 and gain at tt")
    found = stage.ring_figures("tt", {"td_ms": TD_MS, "tf_ms": TF_MS})

    # fit the ring by hand from the same numbers
    assert stage.FRACTIONS[3] == 0.5
    vcon = [0.2 * 1.8, 0.3 * 1.8, 0.4 * 1.8, 0.5 * 1.8, 0.6 * 1.8, 0.7 * 1.8, 0.8 * 1.8]
    delay = [td + tf for td, tf in zip(TD_MS, TF_MS)]
    ring = fit.ring(delay, vcon, 0.9)
    assert found["td_ms"] == 30.0
    assert found["r2"] == pytest.approx(ring["r2"], rel=1e-12)
    assert found["gain"] == pytest.approx(ring["gain_pct_per_v"], rel=1e-12)


def test_ring_frequency_at_one_point(monkeypatch):
    # R2 and the gain in %/V are both blind to a constant factor on the frequency,
    # so the frequency that ring_figures fits is caught on its way into fit.ring.
    seen = []
    ring = fit.ring

    def spy(*args, **kwargs):
        seen.append(ring(*args, **kwargs))
        return seen[-1]

    monkeypatch.setattr(fit, "ring", spy)
    stage.ring_figures("tt", {"td_ms": TD_MS, "tf_ms": TF_MS})

    # three stages, each 30.25 ms at 0.5 VDD, give a 90.75 ms period
    print(f"ring at 0.5 VDD: {seen[0]['frequency'][3]:.4f} Hz")
    assert seen[0]["frequency"][3] == pytest.approx(1 / 0.09075, rel=1e-9)
    assert math.isclose(seen[0]["frequency"][3], 11.0193, rel_tol=1e-5)


# Comparison report
def test_report_row_of_a_failed_condition():
    print("a failed condition prints a failed row")
    results = {"tt": {"schematic": figures(30.0), "extracted": ValueError("no .ends")}}
    text = stage.compare_report(results)
    row = [line for line in text.splitlines() if line.startswith("| tt ")]
    assert len(row) == 1 and "failed" in row[0] and "no .ends" in row[0]


def test_report_prints_every_condition():
    print("two conditions print two rows")
    results = {"tt": {"schematic": figures(30.0), "extracted": figures(31.0)},
               "ss": {"schematic": figures(45.0), "extracted": figures(44.0)}}
    lines = stage.compare_report(results).splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| tt ") and lines[3].startswith("| ss ")


def test_report_sign_when_the_extracted_td_is_larger():
    print("extracted Td 10 % longer shows +10.0")
    results = {"tt": {"schematic": figures(30.0, r2=0.985), "extracted": figures(33.0, r2=0.983)}}
    row = stage.compare_report(results).splitlines()[2]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[:4] == ["tt", "30.000", "33.000", "+10.0"]
    assert cells[6] == "-0.0020"


# Wiring capacitance
WIRED = """.subckt delay_stage IN OUT VDD VSS VCON VBN VBP
Cw0 n1__a_93_3247t0 VSS__label0xt1 1.0e-15
Cw1 VCON__label2xt0 n1__a_93_3247t4 2.5e-15
Cw2 n1__a_93_3247t1 VSS 0.5e-15
Cw3 n1__a_93_3247t0 n1__a_93_3247t4 4.0e-15
Cw4 IN__label4xt0 VSS__label0xt1 7.0e-15
Cw5 n2__a_93_5021t1 IN 0.25e-15
R0 n1__a_93_3247t0 n1__a_93_3247t4 12.5
.ends
"""


def test_wiring_sums_every_piece():
    print("N1: VCON 2.5 fF, VSS 1.0 + 0.5 fF from two pieces; N1 to N1 and IN to VSS left out")
    found = stage.wiring_capacitance(WIRED, "N1")
    assert found == pytest.approx({"VCON": 2.5e-15, "VSS": 1.5e-15}, rel=1e-9, abs=0)
    assert sum(found.values()) == pytest.approx(4.0e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(2.5e-15, 1.5e-15), (1.5e-15, 2.5e-15)])
def test_wiring_largest_first(first, second):
    print(f"VCON {first}, VSS {second}: the larger comes first")
    text = f"Cw0 n1__a VCON {first}\nCw1 VSS n1__b {second}\n"
    assert list(stage.wiring_capacitance(text, "N1")) == (["VCON", "VSS"] if first > second else ["VSS", "VCON"])


def test_wiring_port_case():
    print("a port written in lower case and a net asked in upper case agree")
    assert stage.wiring_capacitance(WIRED, "in") == pytest.approx({"VSS": 7.0e-15, "N2": 0.25e-15}, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    ("Cw0 n1__a VSS 1e-15x\n", "no value"),
    ("Cw0 n1__a VSS\n", "two nodes"),
    ("Cw0 n1__a VSS 1e-15 m=2\n", "two nodes"),
    ("Cw0 n2__a VSS 1e-15\n", "touches N1"),
    ("", "touches N1"),
])
def test_wiring_refuses(text, message):
    print(f"refuses {text!r}")
    with pytest.raises(ValueError, match=message):
        stage.wiring_capacitance(text, "N1")


def test_wiring_report_names_each_net():
    print("the report gives N1 and N2 with their totals")
    report = stage.wiring_report(WIRED, ("N1", "N2"))
    assert "| N1 | 4.00 | VCON 2.50, VSS 1.50 |" in report
    assert "| N2 | 0.25 | IN 0.25 |" in report


@pytest.mark.parametrize("word, value", [
    ("2.5e-15", 2.5e-15), ("9.85f", 9.85e-15), ("9.85fF", 9.85e-15), ("0.1p", 1e-13),
    ("3MEG", 3e6), ("2m", 2e-3), (".5f", 0.5e-15), ("1e-15F", 1e-30),
])
def test_farads_reads_spice_scales(word, value):
    print(f"{word} reads as {value} F, as ngspice reads it")
    assert stage.farads(word) == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("word", ["", "f", "9.85x", "9.85ff2", "1e-15 ", "--1"])
def test_farads_refuses(word):
    print(f"refuses {word!r}")
    with pytest.raises(ValueError, match="no value"):
        stage.farads(word)


def test_wiring_reads_a_scaled_value():
    print("a schematic capacitor written as 9.85f counts as 9.85 fF")
    assert stage.wiring_capacitance("Cwire N1 VSS 9.85f\n", "N1") == pytest.approx({"VSS": 9.85e-15}, rel=1e-9, abs=0)
