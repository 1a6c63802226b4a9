# Device fits of the hand model

import math
import tomllib

import numpy
import pytest

from abbmatchcells.blocks import delay_stage
from abbmatchcells.model import capacitance, fit

HEADER = " v-sweep           vg                vs                vb                id                isource"

# log10 I_S, n, DIBL, Early, body, log10 GIDL, field, onset, log10 junction, junction slope
KNOWN = [-7.0, 1.5, 0.01, 0.5, 0.25, -8.0, 18.0, 0.0, -14.0, 0.2]


def write(path, rows):
    lines = [HEADER] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def synthetic(kind="nfet", values=None, temp=27, vth=0.5):
    """A sweep of the equation itself at gate, source and drain steps like the deck's."""
    values = values or KNOWN
    rows = []
    for vs in (0.0, 0.1, 0.2):
        for vgs in (0.0, 0.05, 0.1, 0.15, 0.2):
            for vd in numpy.arange(vs + 0.1, 1.8001, 0.05):
                node = [vd, vs + vgs, vs, 0.0] if kind == "nfet" else [1.8 - vd, 1.8 - vs - vgs, 1.8 - vs, 1.8]
                rows.append(node + [0.0, 0.0])
    rows = numpy.array(rows)
    bias = fit.terminals(kind, rows)
    rows[:, 4] = fit.current(values, bias, vth, temp)
    rows[:, 5] = fit.source_current(values, bias, vth, temp)
    return rows


def test_current_worked_by_hand():
    # nfet at VG 0.3, VD 1.1, VS 0.1, VB 0: VGS 0.2, VDS 1.0, VBS -0.1, VDG 0.8, VDB 1.1, VSB 0.1
    # UT = 8.617333e-5 * 300.15 = 0.0258649 V, S = 1.5 UT ln 10 = 0.0893343 V
    # channel: 1e-7 * 10^((0.2 - 0.5 + 0.01 * 1.0 - 0.25 * 0.1) / S) = 1e-7 * 10^-3.52608 = 2.97796e-11,
    #   times (1 + 0.5 * 1.0) = 4.46693e-11, times (1 - e^(-1.0 / UT)) = 1 to 16 digits
    # GIDL: 1e-8 * 0.8 * e^(-18 / 0.8) = 1.35352e-18
    # drain junction: 1e-14 * (1 - e^(-1.1 / UT)) * (1 + 0.2 * 1.1) = 1.22e-14
    # source junction: 1e-14 * (1 - e^(-0.1 / UT)) * (1 + 0.2 * 0.1) = 1e-14 * 0.979063 * 1.02 = 9.98644e-15
    bias = fit.bias_of("nfet", 1.1, 0.3, 0.1, 0.0)
    drain = fit.current(KNOWN, bias, 0.5, 27)
    source = fit.source_current(KNOWN, bias, 0.5, 27)
    print(f"drain {drain:.6e} A, source {source:.6e} A")
    assert drain == pytest.approx(4.46693e-11 + 1.35352e-18 + 1.22e-14, rel=1e-5, abs=0)
    assert source == pytest.approx(4.46693e-11 - 9.98644e-15, rel=1e-5, abs=0)


def test_pfet_is_turned_round():
    # the same bias mirrored about 1.8 V gives the same currents
    nfet = fit.bias_of("nfet", 1.1, 0.3, 0.1, 0.0)
    pfet = fit.bias_of("pfet", 0.7, 1.5, 1.7, 1.8)
    for name in nfet:
        assert pfet[name] == pytest.approx(nfet[name])


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_fit_finds_a_known_device(kind, tmp_path):
    values = list(KNOWN)
    values[5] = -40.0
    path = tmp_path / "synthetic.dat"
    write(path, synthetic(kind, values))
    values, worst = fit.fit_device(kind, fit.read_sweep(path), 0.5, 27, fit.CHANNEL + ("body",) + fit.JUNCTION)
    print(kind, {name: round(value, 4) for name, value in values.items()}, worst)
    assert 10 ** values["log_is"] == pytest.approx(1e-7, rel=0.01)
    assert values["n"] == pytest.approx(1.5, rel=0.001)
    assert values["body"] == pytest.approx(0.25, rel=0.01)
    assert worst < 0.01


def test_fit_with_gidl_finds_a_known_pfet(tmp_path):
    values = list(KNOWN)
    values[4] = 0.0
    path = tmp_path / "synthetic.dat"
    write(path, synthetic("pfet", values))
    found, worst = fit.fit_device("pfet", fit.read_sweep(path), 0.5, 27, fit.FREE["off_p"])
    print(found, worst)
    assert 10 ** found["log_is"] == pytest.approx(1e-7, rel=0.01)
    assert found["n"] == pytest.approx(1.5, rel=0.001)
    assert worst < 0.01


def test_fit_that_does_not_converge_fails(tmp_path):
    path = tmp_path / "synthetic.dat"
    write(path, synthetic())
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_device("nfet", fit.read_sweep(path), 0.5, 27, fit.FREE["off_n"], evaluations=2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no sweep file"):
        fit.read_sweep(tmp_path / "none.dat")


def test_empty_sweep_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(fit.FitError, match="no rows"):
        fit.read_sweep(path)


def test_header_alone_fails(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text(HEADER + "\n")
    with pytest.raises(fit.FitError, match="no rows"):
        fit.read_sweep(path)


@pytest.mark.parametrize("line", ["1.0 0.0 0.0 0.0 1e-12", "1.0 0.0 0.0 0.0 1e-12 1e-12 7",
                                  "1.0 0.0 0.0 0.0 nan 1e-12", "1.0 0.0 x 0.0 1e-12 1e-12",
                                  " v-sweep vg vs vb id"])
def test_garbled_row_fails(tmp_path, line):
    path = tmp_path / "garbled.dat"
    path.write_text(HEADER + "\n1.0 0.0 0.0 0.0 1e-12 1e-12\n" + line + "\n")
    with pytest.raises(fit.FitError, match=":3:"):
        fit.read_sweep(path)


def test_negative_drain_current_fails(tmp_path):
    rows = synthetic()
    rows[3, 4] = -1e-15
    with pytest.raises(fit.FitError, match="drain current must be positive"):
        fit.fit_device("nfet", rows, 0.5, 27, fit.FREE["n"])


def test_too_few_rows_fail():
    with pytest.raises(fit.FitError, match="at least"):
        fit.fit_device("nfet", synthetic()[:3], 0.5, 27, fit.FREE["n"])


def test_sweep_deck_writes_plain_sizes():
    sizes = delay_stage.load()
    sizes["bias"]["leak_p"]["l"] = 0.6
    deck = fit.sweep_deck(sizes, "ff", 27, 1.8)
    lines = [line for line in deck.splitlines() if line.startswith("X")]
    print("\n".join(lines))
    assert "XOFFP doffp goffp soffp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6" in lines
    assert not any("{" in line for line in lines)


def test_committed_fits_name_their_generator():
    text = fit.FITS.read_text()
    assert text.startswith("# Generated by make fits (python -m abbmatchcells.model.fit)")
    table = tomllib.loads(text)
    assert set(table) == {"tt", "ff", "ss", "fs", "sf", "tt_85c", "tt_m20c", "tt_0v9", "ff_0v9", "ss_0v9", "fs_0v9",
                          "sf_0v9"}
    for name, devices in table.items():
        assert set(devices) == set(fit.DEVICES)
        for device, entry in devices.items():
            assert 0 < entry["residual"] < 1, f"{name} {device}"
            assert math.isfinite(fit.parameters(entry)[0])


def test_committed_fits_match_a_new_tt_fit(tmp_path):
    # the tt sweep again, fitted the same way, must give the committed table
    swept = fit.run_sweeps(["tt"], folder=tmp_path)["tt"]
    if isinstance(swept, Exception):
        raise swept
    fresh = fit.fit_condition("tt", *swept)
    committed = fit.load()["tt"]
    for device, values in fresh.items():
        assert 10 ** values["log_is"] == pytest.approx(committed[device]["i_s"], rel=1e-4), device
        assert values["n"] == pytest.approx(committed[device]["n"], rel=1e-4), device
        assert values["residual"] == pytest.approx(committed[device]["residual"], abs=1e-4), device


def test_committed_capacitance_matches_a_new_tt_run(tmp_path):
    fresh = capacitance.run(["tt"], folder=tmp_path)["tt"]
    committed = capacitance.load()["tt"]
    assert fresh["c1_size"] == committed["c1_size"]
    for curve in ("c1", "n1") + tuple(capacitance.EDGES):
        for (volt, value), (old_volt, old_value) in zip(fresh[curve], committed[curve], strict=True):
            assert volt == pytest.approx(old_volt, abs=1e-3), curve
            assert value == pytest.approx(old_value, rel=1e-3, abs=1e-3), curve
