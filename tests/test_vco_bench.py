# VCO sweep and mismatch benches: their arithmetic, and the ring's timestep and repeatability

import copy
import math
import sys

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import ring, vco
from abbmatchcells.model import period

PARAMS = {"shares": [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8], "settle": 1, "measured": 3}
VDD = 1.8


def figures(shares=PARAMS["shares"], periods_ms=None, falls=(0.3, 0.6, 0.95), tmax_us=100.0):
    """The figures that a clean run prints: five falling edges of OUT at each point, and
    the ring's outputs falling at the given shares of each period.

    periods_ms gives the four periods between the edges, the same at every point;
    by default point k runs at 100 + 10 k ms throughout.
    """
    found = {"edges": 5.0}
    for k, share in enumerate(shares, 1):
        periods = periods_ms or [100.0 + 10 * k] * 4
        times = [0.05]
        for value in periods:
            times.append(times[-1] + value * 1e-3)
        found[f"vcon_{k}_v"] = share * VDD
        found[f"tmax_{k}_us"] = tmax_us
        found[f"iavg_{k}_na"] = 0.015
        found[f"ipeak_{k}_na"] = 0.09
        for j, time in enumerate(times, 1):
            found[f"edge_{k}_{j}"] = time
        for j in range(2, 5):
            length = times[j] - times[j - 1]
            for ring_output, share_of_period in zip(vco.FALL_ORDER, falls):
                found[f"fall_{k}_{j}_ring{ring_output}"] = times[j - 1] + share_of_period * length
    return found


def points(frequencies, shares=PARAMS["shares"]):
    return [{"vcon_v": share * VDD, "freq_hz": value} for share, value in zip(shares, frequencies)]


# bench decks

def test_committed_benches():
    # the least count of measured periods that the settling check takes
    sweep = vco.bench_params(vco.BENCHES["sweep"])
    assert sweep == dict(PARAMS, measured=2)
    mc = vco.bench_params(vco.BENCHES["mc"])
    assert mc == {"shares": [0.5], "settle": 1, "measured": 2}


@pytest.mark.parametrize("text, message", [
    (".param points=2 settle=1 measured=3\n.param share_1=0.2\n", "no share_2"),
    (".param points=2 settle=1 measured=3\n.param share_1=0.2 share_2=0.2\n", "repeats"),
    (".param points=1 settle=1 measured=3\n.param share_1=half\n", "share_1"),
    (".param points=1 settle=1 measured=3\n.param share_1=1.2\n", "share_1"),
    (".param points=1 settle=1 measured=1.5\n.param share_1=0.5\n", "measured"),
    (".param points=1 settle=1\n.param share_1=0.5\n", "no 'measured='"),
])
def test_refuses_garbled_bench(tmp_path, text, message):
    path = tmp_path / "bench.sp"
    path.write_text("title\n" + text)
    with pytest.raises(vco.BenchError, match=message):
        vco.bench_params(path)


def test_refuses_missing_bench(tmp_path):
    with pytest.raises(vco.BenchError, match="can't read"):
        vco.bench_params(tmp_path / "none.sp")


# condition and stop time from the hand model

@pytest.mark.parametrize("process, temp, vdd, expected", [
    ("tt", 27, 1.8, "tt"), ("ss", 27, 0.9, "ss_0v9"), ("tt", 85, 1.8, "tt_85c"), ("fs", 27, 0.9, "fs_0v9"),
])
def test_model_condition(process, temp, vdd, expected):
    assert vco.model_condition(process, temp, vdd) == expected


@pytest.mark.parametrize("process, temp, vdd", [
    ("nokit", 27, 1.8), ("tt", 125, 1.8), ("tt", 27, 1.98), ("tt", 27, 1.2), ("tt", 85, 0.9), ("tt", 27, 0),
])
def test_model_condition_refuses(process, temp, vdd):
    with pytest.raises(ValueError):
        vco.model_condition(process, temp, vdd)


def test_timing_worked_from_the_model():
    # the bound is 1.5 times the model's period at the point, 2.3 times more for
    # mismatch; tmax is 0.3 % of the period over 1.15, or over 2.0 for mismatch
    model = period.Stage("tt").delays(0.5)["period"]
    nominal, mismatch = vco.timing("tt", 27, 1.8, [0.5]), vco.timing("tt", 27, 1.8, [0.5], mismatch=True)
    print(f"model {model * 1e3:.3f} ms, bounds {nominal[0]['bound']:.4f} s and {mismatch[0]['bound']:.4f} s")
    assert nominal[0]["bound"] == pytest.approx(1.5 * model)
    assert mismatch[0]["bound"] == pytest.approx(1.5 * 2.3 * model)
    assert nominal[0]["tmax"] == pytest.approx(0.003 * model / 1.15)
    assert mismatch[0]["tmax"] == pytest.approx(0.003 * model / 2.0)


def test_low_supply_timing_takes_the_corner_at_09v():
    low = vco.timing("fs", 27, 0.9, [0.2])[0]
    assert low["bound"] == pytest.approx(1.5 * period.Stage("fs_0v9").delays(0.2)["period"])


# run deck

def test_deck_holds_the_points(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    points = [{"bound": 0.3, "tmax": 2e-4}, {"bound": 0.25, "tmax": 1.5e-4}]
    text = vco.deck(vco.BENCHES["sweep"], header, vco.SCHEMATIC, points)
    assert text.startswith("VCO sweep")
    assert ".param tbound_2=0.25 tmax_2=0.00015" in text
    assert ".ic v(xdut.xstage2.n1)=0 v(xdut.xstage2.n2)={vdd}" in text
    assert f".include {vco.SCHEMATIC.parent.parent / 'benches' / 'vco_points.inc'}" in text


def test_initial_conditions_of_a_flat_netlist():
    flat = ".subckt vco VDD VSS VCON OUT SW SWS\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    assert "v(xdut.xstage3_n2)=0" in vco.initial_conditions(flat)


def test_initial_conditions_need_the_vco():
    with pytest.raises(vco.BenchError, match="no subcircuit vco"):
        vco.initial_conditions(".subckt other A\n.ends\n")


def test_run_refuses_a_fallback_operating_point(tmp_path, monkeypatch):
    # a log that says ngspice fell back to its transient op fails, whatever it printed
    def fake_run(deck, folder, name, matrix=None):
        (tmp_path / f"{name}.out").write_text("Transient op started\n")
        return figures([0.5])
    monkeypatch.setattr(vco.spice, "run", fake_run)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(vco.spice.SimulationError, match="transient op"):
        vco.run("mc", "tt", 27, 1.8, header, vco.SCHEMATIC, tmp_path)


# one run's points

def test_collect_clean_run():
    found = vco.collect(figures(), PARAMS)
    assert [point["period_ms"] for point in found] == pytest.approx([110 + 10 * k for k in range(7)])
    assert found[3]["freq_hz"] == pytest.approx(1e3 / 140)
    assert found[3]["vcon_v"] == pytest.approx(0.9)


def test_collect_missing_edge():
    found = figures()
    del found["edge_3_5"]
    with pytest.raises(vco.BenchError, match="point 3 .*no edge_3_5"):
        vco.collect(found, PARAMS)


def test_collect_edge_count_differs():
    found = figures()
    found["edges"] = 4.0
    with pytest.raises(vco.BenchError, match="counted 4 edges"):
        vco.collect(found, PARAMS)


@pytest.mark.parametrize("falls", [(0.6, 0.3, 0.95), (0.3, 0.95, 0.6), (0.3, 0.6, 1.02)])
def test_collect_outputs_out_of_order(falls):
    with pytest.raises(vco.BenchError, match="do not fall in the order"):
        vco.collect(figures(falls=falls), PARAMS)


@pytest.mark.parametrize("last, settles", [(100.49, True), (100.51, False), (99.51, True), (99.49, False)])
def test_collect_settling(last, settles):
    # the measured periods are the last three, and one period before them may settle
    found = figures(periods_ms=[90, 100, 100, last])
    if settles:
        assert vco.collect(found, PARAMS)[0]["period_ms"] == pytest.approx((200 + last) / 3)
    else:
        with pytest.raises(vco.BenchError, match="did not settle"):
            vco.collect(found, PARAMS)


@pytest.mark.parametrize("tmax_us, passes", [(329.9, True), (330.1, False)])
def test_collect_tmax_against_the_shortest_period(tmax_us, passes):
    # the shortest measured period is 110 ms at point 1, and 0.3 % of it is 330 us
    found = figures(tmax_us=tmax_us)
    if passes:
        vco.collect(found, PARAMS)
    else:
        with pytest.raises(vco.BenchError, match="tmax 330.1 us is over 0.3 %"):
            vco.collect(found, PARAMS)


# linear fit of the sweep

def test_sweep_worked_by_hand():
    # VCON 0.36 to 1.44 V in steps of 0.18 V, deviations from 0.9 V of -0.54 to 0.54 V,
    # Sxx = 0.9072. f = 10 11 12 13 14 15 17 Hz: Sxy = 0.18 * 31 = 5.58, slope 6.150794 Hz/V,
    # mean 13.142857 Hz, so the fit gives 13.142857 Hz at 0.9 V and a gain of 46.800 %/V.
    # Syy = 34.857143 and Sxy^2 / Sxx = 34.321429, so R2 = 0.984631.
    # The centre frequency is the measured 13 Hz at 0.9 V.
    found = vco.sweep_figures(points([10, 11, 12, 13, 14, 15, 17]), VDD, PARAMS["shares"])
    print(found)
    assert found["slope_hz_per_v"] == pytest.approx(6.150794, abs=1e-6)
    assert found["r2"] == pytest.approx(0.984631, abs=1e-6)
    assert found["gain_pct_per_v"] == pytest.approx(46.800, abs=1e-3)
    assert found["fcenter_hz"] == 13


@pytest.mark.parametrize("sense", [1, -1])
def test_sweep_rising_and_falling(sense):
    # f = 20 + 4 (V - 0.9) Hz: 4 / 20 = 20 %/V either way
    found = vco.sweep_figures(points([20 + sense * 4 * (share * VDD - 0.9) for share in PARAMS["shares"]]),
                              VDD, PARAMS["shares"])
    assert found["gain_pct_per_v"] == pytest.approx(20)
    assert math.copysign(1, found["slope_hz_per_v"]) == sense
    assert found["r2"] == pytest.approx(1)


def test_sweep_gain_either_side_of_the_limit():
    # with 100 Hz at 0.9 V, slopes of 14.99 and 15.01 Hz/V give 14.99 and 15.01 %/V
    below = vco.sweep_figures(points([100 + 14.99 * (s * VDD - 0.9) for s in PARAMS["shares"]]), VDD,
                              PARAMS["shares"])
    above = vco.sweep_figures(points([100 + 15.01 * (s * VDD - 0.9) for s in PARAMS["shares"]]), VDD,
                              PARAMS["shares"])
    assert below["gain_pct_per_v"] == pytest.approx(14.99)
    assert above["gain_pct_per_v"] == pytest.approx(15.01)


def test_sweep_r2_either_side_of_the_limit():
    # the centre point lifted by d keeps the slope at 1 Hz/V, so R2 = Sxx / (Sxx + 6 d^2 / 7),
    # which is 0.98 at d = 0.14697 Hz
    def r2(lift):
        frequency = [10 + share * VDD for share in PARAMS["shares"]]
        frequency[3] += lift
        return vco.sweep_figures(points(frequency), VDD, PARAMS["shares"])["r2"]
    assert r2(0.1469) > 0.98 > r2(0.1471)


@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop(2), "6 points for 7"),
    (lambda found: found[2].update(vcon_v=0.75), "no point at VCON 0.72"),
    (lambda found: found[4].update(freq_hz="5.1"), "finite numbers"),
    (lambda found: found[4].update(vcon_v=0.9), "2 points at VCON 0.9"),
    (lambda found: found.append(dict(found[0])), "8 points for 7"),
])
def test_sweep_refuses(change, message):
    found = points([10, 11, 12, 13, 14, 15, 17])
    change(found)
    with pytest.raises(ValueError, match=message):
        vco.sweep_figures(found, VDD, PARAMS["shares"])


# the limits of the timestep and repeatability tests

@pytest.mark.parametrize("reference, other, passes", [
    (100.0, 101.99, True), (100.0, 102.01, False),
    (100.0, 98.01, True), (100.0, 97.99, False),
    (101.99, 100.0, True), (102.05, 100.0, False),
])
def test_timestep_limit(reference, other, passes):
    change, within = vco.timestep_change(reference, other)
    print(f"{reference} -> {other}: {change * 100:.3f} %")
    assert within == passes


@pytest.mark.parametrize("periods, passes", [
    ([100.0, 100.49, 100.0], True), ([100.0, 100.51, 100.51], False),
    ([100.49, 100.0, 100.0], True), ([100.51, 100.0, 100.0], False),
])
def test_repeat_limit(periods, passes):
    assert vco.repeats(periods) == passes


@pytest.mark.parametrize("periods", [[100.0], [100.0, "100"], [100.0, math.nan], [100.0, -100.0]])
def test_repeat_refuses(periods):
    with pytest.raises(ValueError):
        vco.repeats(periods)


# the command under signoff

def test_command_needs_signoff(capsys):
    assert vco.main(["mc"], environ={}) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_command_refuses_a_garbled_supply(capsys, tmp_path):
    environ = {name: str(tmp_path) for name in vco.ENVIRONMENT}
    environ.update(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8V")
    assert vco.main(["mc"], environ=environ) == 1
    assert "garbled" in capsys.readouterr().err


# the ring on the schematic, with the project's settings

def run_reference(folder):
    print(f"mc tt: running in {folder}", file=sys.stderr, flush=True)
    point = vco.run_condition("mc", "tt", folder)[0]
    return dict(point, solvers=spice.SOLVER_USED.findall((folder / "mc.out").read_text()))


def run_halved(folder):
    print(f"mc tt with tmax halved: running in {folder}", file=sys.stderr, flush=True)
    return vco.run_condition("mc", "tt", folder, tmax_scale=0.5)[0]


def run_ring_bench(folder):
    expected = {("tt", 4): period.Stage("tt").delays(0.5)["period"]}
    print(f"ring: tt point 4 in {folder}", file=sys.stderr, flush=True)
    return ring.run_points([("tt", 4)], folder=folder, expected=expected)[("tt", 4)]


BACKGROUND = {"reference": run_reference, "halved_run": run_halved, "ring_bench": run_ring_bench}


@pytest.fixture(scope="module")
def reference(background, request):
    return background.result(request)


@pytest.fixture(scope="module")
def halved_run(background, request):
    return background.future(request)


@pytest.fixture(scope="module")
def ring_bench(background, request):
    return background.future(request)


def test_mc_bench_runs_klu(reference):
    # read from ngspice's log: the bench's transient is in an included file
    print(f"ngspice used {reference['solvers']}")
    assert reference["solvers"] and set(reference["solvers"]) == {"KLU"}


def test_repeatability(reference):
    periods = reference["periods_ms"]
    print("periods " + ", ".join(f"{value:.4f}" for value in periods) + " ms")
    assert vco.repeats(periods[-3:])


def test_timestep(reference, halved_run):
    halved = halved_run.result()
    assert halved["tmax_us"] == pytest.approx(reference["tmax_us"] / 2, rel=1e-4)
    change, within = vco.timestep_change(reference["period_ms"], halved["period_ms"])
    print(f"tmax {reference['tmax_us']:.2f} us: {reference['period_ms']:.4f} ms; "
          f"tmax {halved['tmax_us']:.2f} us: {halved['period_ms']:.4f} ms; change {change * 100:.3f} %")
    assert within


def test_period_and_current_against_the_ring_bench(reference, ring_bench):
    # a second simulation: the ring of three stages started from rest, without the
    # buffer and switch, with its own edge search and integrals
    figures = ring_bench.result()
    if isinstance(figures, Exception):
        raise figures
    print(f"period {reference['period_ms']:.3f} ms against {figures['period_ms']:.3f} ms; "
          f"current {reference['iavg_na']:.5f} nA against {figures['iavg_na']:.5f} nA")
    assert reference["period_ms"] == pytest.approx(figures["period_ms"], rel=0.03)
    assert reference["iavg_na"] == pytest.approx(figures["iavg_na"], rel=0.1)
