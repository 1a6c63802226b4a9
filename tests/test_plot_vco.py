# VCO plots and tables

import csv
import importlib.util
import pathlib

import pytest

from abbmatchcells.bench import vco

SCRIPT = pathlib.Path(__file__).parent.parent / "doc" / "plot_vco.py"
SUPPLIES = vco.bench_params(vco.BENCHES["supply"])["supplies"]
TEMPS = vco.bench_params(vco.BENCHES["temp"])["temps"]
SHARES = vco.bench_params(vco.BENCHES["sweep"])["shares"]


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("plot_vco", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_rows(corner, scale=1.0):
    """Every row the script reads, for one corner."""
    rows = {
        "tuning_curve": [scale * (4 + index) for index in range(len(SHARES))],
        "low_supply_tuning_curve": [scale * (2 + index) for index in range(len(SHARES))],
        "supply_current": [0.0150, 0.0158, 0.0152],
        "centre_frequency": [6.269],
        "startup": [4.0],
        "supply_curve": [scale * (1 + index) for index in range(len(SUPPLIES))],
        "supply_sensitivity": [456.788],
        "temperature_curve": [scale * 2.95315, scale * 6.269, scale * 51.9909],
        "temperature_drift": [7.44977],
    }
    for row in ("phase_timing_current", "phase_timing_peak_current", "phase_reset_current",
                "phase_reset_peak_current", "phase_edge_current", "phase_edge_peak_current"):
        rows[row] = [0.0147954, 0.0143361, 0.0139722]
    for row in ("low_supply_phase_timing_current", "low_supply_phase_reset_current",
                "low_supply_phase_edge_current"):
        rows[f"{row}@vdd=0.9"] = [0.0023, 0.0022, 0.0021]
    return rows


def write(path, corners):
    """A values.csv in the run's own layout from {corner: {row: [values]}}."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for corner, rows in corners.items():
            for key, values in rows.items():
                row, _, condition = key.partition("@")
                where = f"{corner} {condition}" if condition else corner
                for value in values:
                    writer.writerow([row, where, value, "", "schematic"])
    return path


def cell(text, heading, corner, script):
    """The cell of a table line at a corner."""
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip("|").split("|")]
        if parts[0] == heading:
            return parts[1 + script.CORNERS.index(corner)]
    raise AssertionError(f"no line {heading!r}")


def run(script, tmp_path, values, capsys):
    status = script.main(["--values", str(values), "--out", str(tmp_path / "vco.png"),
                          "--supply-out", str(tmp_path / "vco_supply.png"), "--table"])
    captured = capsys.readouterr()
    print(captured.err)
    return status, captured.out, captured.err


def test_tables_with_a_corner_missing_a_row(script, tmp_path, capsys):
    ff = corner_rows("ff", scale=2.0)
    del ff["temperature_drift"]
    del ff["phase_edge_current"]
    values = write(tmp_path / "values.csv", {"tt": corner_rows("tt"), "ff": ff})

    # draw both pictures and print every table
    status, text, _ = run(script, tmp_path, values, capsys)
    print(text)
    assert status == 0
    assert (tmp_path / "vco.png").stat().st_size > 0
    assert (tmp_path / "vco_supply.png").stat().st_size > 0

    # check the cells of both corners
    assert cell(text, "Whole periods after VDD ramps from 0 V", "tt", script) == "4"
    assert cell(text, "Frequency at 0.9 V (Hz)", "tt", script) == "1.000"
    assert cell(text, "Frequency at 1.98 V (Hz)", "ff", script) == "14.00"
    assert cell(text, "Sensitivity at 1.8 V (%/V)", "tt", script) == "456.8"
    assert cell(text, "Frequency at 85 C (Hz)", "tt", script) == "51.99"
    assert cell(text, "Frequency at -20 C (Hz)", "ff", script) == "5.906"
    assert cell(text, "Drift, -20 to 85 C (%/C)", "tt", script) == "7.45"
    assert cell(text, "Drift, -20 to 85 C (%/C)", "ff", script) == ""
    assert cell(text, "Edges, average at 1.8 V", "tt", script) == "0.0148 / 0.0143 / 0.0140"
    assert cell(text, "Edges, average at 1.8 V", "ff", script) == ""
    assert cell(text, "Timing, average at 0.9 V", "ff", script) == "0.0023 / 0.0022 / 0.0021"

    # check the corners without values
    assert cell(text, "Frequency at 1.8 V (Hz)", "ss", script) == ""
    assert cell(text, "Whole periods after VDD ramps from 0 V", "sf", script) == ""


@pytest.mark.parametrize("stages", [[0.0148, 0.0140, 0.0143], [0.0143, 0.0140, 0.0148]])
def test_phase_cell_in_stage_order(script, stages):
    values = {"phase_reset_current": {"tt": stages}}
    text = script.phase_table(values)
    print(text)
    assert cell(text, "Reset, average at 1.8 V", "tt", script) \
        == " / ".join(f"{stage:.4f}" for stage in stages)


@pytest.mark.parametrize("currents", [[0.0150, 0.0158], [0.0158, 0.0150]])
def test_current_rows_show_the_highest(script, currents):
    text = script.table({"supply_current": {"tt": currents}})
    print(text)
    assert cell(text, "Supply current at 1.8 V, highest of 7 points (nA)", "tt", script) == "0.0158"


@pytest.mark.parametrize("value, shown", [(6.38, "6.380"), (0.994092, "0.9941"), (13.6199, "13.62"),
                                          (147.655, "147.7")])
def test_frequency_has_four_significant_digits(script, value, shown):
    assert script.hertz(value) == shown


@pytest.mark.parametrize("row, count", [("supply_curve", len(SUPPLIES) - 1), ("supply_curve", len(SUPPLIES) + 1),
                                        ("temperature_curve", len(TEMPS) - 1),
                                        ("temperature_curve", len(TEMPS) + 1),
                                        ("phase_timing_current", 2), ("phase_timing_current", 4),
                                        ("startup", 2), ("supply_sensitivity", 2)])
def test_table_refuses_a_wrong_count(script, row, count):
    values = {row: {"fs": [1.0] * count}}
    with pytest.raises(ValueError, match=f"{row} at fs: {count} values"):
        print(script.tables(values, SUPPLIES, TEMPS))


@pytest.mark.parametrize("count", [len(SUPPLIES) - 1, len(SUPPLIES) + 1])
def test_supply_picture_refuses_a_wrong_count(script, tmp_path, capsys, count):
    ss = corner_rows("ss")
    ss["supply_curve"] = ss["supply_curve"][:count] + [9.0] * (count - len(SUPPLIES))
    values = write(tmp_path / "values.csv", {"tt": corner_rows("tt"), "ss": ss})

    # the script fails and names the row
    status, text, error = run(script, tmp_path, values, capsys)
    assert status == 2
    assert f"supply_curve at ss: {count} values for {len(SUPPLIES)} bench points" in error
    assert text == ""
    assert not (tmp_path / "vco_supply.png").exists()


@pytest.mark.parametrize("frequency", [0.0, float("nan")])
def test_supply_picture_refuses_a_frequency_off_the_log_axis(script, tmp_path, capsys, frequency):
    tt = corner_rows("tt")
    tt["temperature_curve"][1] = frequency
    values = write(tmp_path / "values.csv", {"tt": tt})
    status, _, error = run(script, tmp_path, values, capsys)
    assert status == 2
    assert "temperature_curve at tt" in error


def test_supply_picture_refuses_no_corner(script, tmp_path, capsys):
    tt = corner_rows("tt")
    del tt["supply_curve"]
    values = write(tmp_path / "values.csv", {"tt": tt})
    status, _, error = run(script, tmp_path, values, capsys)
    assert status == 2
    assert "no supply_curve at any corner" in error
    assert not (tmp_path / "vco_supply.png").exists()


def test_missing_values_csv_fails(script, tmp_path, capsys):
    status, text, error = run(script, tmp_path, tmp_path / "absent.csv", capsys)
    assert status == 2
    assert "absent.csv" in error
    assert text == ""
    assert not (tmp_path / "vco.png").exists()


@pytest.mark.parametrize("content, message", [
    ("", "no row, where and value columns"),
    ("row,where,unit\nstartup,tt,\n", "no row, where and value columns"),
    ("row,where,value,unit,netlist\nstartup,tt,four,,schematic\n", "line 2: value 'four' of startup"),
    ("row,where,value,unit,netlist\nstartup,tt,4.0,,schematic\nstartup,ff\n", "line 3: fewer fields"),
])
def test_garbled_values_csv_fails(script, tmp_path, capsys, content, message):
    values = tmp_path / "values.csv"
    values.write_text(content)
    status, text, error = run(script, tmp_path, values, capsys)
    assert status == 2
    assert message in error
    assert text == ""
    assert not (tmp_path / "vco.png").exists()
