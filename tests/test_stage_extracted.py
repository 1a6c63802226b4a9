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
