# VCO supply and temperature benches

import sys

import pytest

from abbmatchcells.bench import vco
from abbmatchcells.model import period
from test_vco_bench import figures

SUPPLIES = [0.9, 1.08, 1.26, 1.44, 1.62, 1.8, 1.98]
TEMPS = [-20.0, 27.0, 85.0]
SUPPLY_PARAMS = {"shares": [0.5] * 7, "settle": 1, "measured": 3, "supplies": SUPPLIES}
TEMP_PARAMS = {"shares": [0.5] * 3, "settle": 1, "measured": 3, "temps": TEMPS}


def at_supplies(frequencies, supplies=SUPPLIES):
    return [{"vdd_v": vdd, "freq_hz": value} for vdd, value in zip(supplies, frequencies)]


def at_temps(frequencies, temps=TEMPS):
    return [{"temp_c": temp, "freq_hz": value} for temp, value in zip(temps, frequencies)]


def bench(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text("title\n.param settle=1 measured=3\n" + text)
    return path


# bench decks

def test_committed_benches():
    assert vco.bench_params(vco.BENCHES["supply"]) == dict(SUPPLY_PARAMS, measured=2)
    assert vco.bench_params(vco.BENCHES["temp"]) == dict(TEMP_PARAMS, measured=2)


@pytest.mark.parametrize("text, message", [
    (".param points=2 share_1=0.5 share_2=0.5 vdd_1=1.8\n", "no vdd_2"),
    (".param points=2 share_1=0.5 share_2=0.5 vdd_1=1.8 vdd_2=1.8\n", "a point repeats"),
    (".param points=2 share_1=0.5 share_2=0.5 temp_1=27 temp_2=27\n", "a point repeats"),
    (".param points=2 share_1=0.5 share_2=0.5\n", "a point repeats"),
    (".param points=1 share_1=0.5 vdd_1=1.8V\n", "vdd_1"),
    (".param points=1 share_1=0.5 vdd_1=1.981\n", "vdd_1 must be a number from 0.9 to 1.98 V"),
    (".param points=1 share_1=0.5 vdd_1=0.899\n", "vdd_1 must be a number from 0.9 to 1.98 V"),
    (".param points=1 share_1=0.5 temp_1=125.1\n", "temp_1 must be a number from -40 to 125 C"),
    (".param points=1 share_1=0.5 temp_1=-40.1\n", "temp_1 must be a number from -40 to 125 C"),
    (".param points=1 share_1=0.5 temp_1=hot\n", "temp_1"),
])
def test_refuses_garbled_points(tmp_path, text, message):
    with pytest.raises(vco.BenchError, match=message):
        vco.bench_params(bench(tmp_path, text))


def test_takes_points_at_the_limits(tmp_path):
    found = vco.bench_params(bench(tmp_path, ".param points=2 share_1=0.5 share_2=0.5 vdd_1=0.9 vdd_2=1.98 "
                                              "temp_1=-40 temp_2=125\n"))
    assert found["supplies"] == [0.9, 1.98]
    assert found["temps"] == [-40, 125]


# stop times at each point's own condition

def test_timing_at_each_supply():
    # 0.9 V and 1.8 V are the model's own, at 1.5 times its period; 1.26 V is
    # estimated, log-interpolated 0.4 of the way from 0.9 V to 1.8 V, at 1.5 x 3
    # times, with tmax 0.003 x period / 1.15 / 2.0
    found = vco.timing("tt", 27, 1.8, [0.5] * 3, supplies=[0.9, 1.26, 1.8])
    low, high = period.Stage("tt_0v9").delays(0.5)["period"], period.Stage("tt").delays(0.5)["period"]
    middle = low ** 0.6 * high ** 0.4
    print(f"model {low * 1e3:.2f}, {middle * 1e3:.2f}, {high * 1e3:.2f} ms")
    assert vco.model_period("tt", 27, 1.26, 0.5) == (pytest.approx(middle), False)
    assert [point["bound"] for point in found] == pytest.approx([1.5 * low, 4.5 * middle, 1.5 * high])
    assert found[1]["tmax"] == pytest.approx(0.003 * middle / 1.15 / 2.0)
    assert low > middle > high


def test_estimate_away_from_the_model_worked_by_hand():
    # ff at 85 C: ff's own 27 C period times tt's period ratio from 27 C to 85 C, and past 1.8 V
    # the 0.9 V to 1.8 V slope goes on (1.98 V is 0.2 of that span further)
    ff = period.Stage("ff").delays(0.5)["period"]
    warm = period.Stage("tt_85c").delays(0.5)["period"] / period.Stage("tt").delays(0.5)["period"]
    assert vco.model_period("ff", 85, 1.8, 0.5)[0] == pytest.approx(ff * warm)
    low, high = period.Stage("ss_0v9").delays(0.5)["period"], period.Stage("ss").delays(0.5)["period"]
    assert vco.model_period("ss", 27, 1.98, 0.5)[0] == pytest.approx(high * (high / low) ** 0.2)


def test_timing_at_each_temperature():
    found = vco.timing("tt", 27, 1.8, [0.5] * 3, temps=[-20, 27, 85])
    expected = [1.5 * period.Stage(name).delays(0.5)["period"] for name in ("tt_m20c", "tt", "tt_85c")]
    assert [point["bound"] for point in found] == pytest.approx(expected)


def test_timing_refuses_unequal_lists():
    with pytest.raises(vco.BenchError, match="3 VCON shares, 2 supplies"):
        vco.timing("tt", 27, 1.8, [0.5] * 3, supplies=[0.9, 1.8])


# run decks

def test_supply_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    text = vco.deck(vco.BENCHES["supply"], header, vco.SCHEMATIC, [{"bound": 0.5, "tmax": 3e-4}] * 7)
    assert ".csparam vary_vdd=1 vary_temp=0" in text
    assert ".csparam vdd_7={vdd_7}" in text
    assert "temp_1" not in text


def test_temp_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    text = vco.deck(vco.BENCHES["temp"], header, vco.SCHEMATIC, [{"bound": 0.5, "tmax": 3e-4}] * 3)
    assert ".csparam vary_vdd=0 vary_temp=1" in text
    assert ".csparam temp_3={temp_3}" in text


def test_sweep_deck_keeps_its_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    text = vco.deck(vco.BENCHES["sweep"], header, vco.SCHEMATIC, [{"bound": 0.5, "tmax": 3e-4}] * 7)
    assert ".csparam vary_vdd=0 vary_temp=0" in text
    assert "vdd_1" not in text


# one run's points

def supply_run(reported=SUPPLIES):
    found = figures(shares=[0.5] * 7)
    for k, vdd in enumerate(reported, 1):
        found[f"vdd_{k}_v"] = vdd
    return found


def test_collect_supplies():
    found = vco.collect(supply_run(), SUPPLY_PARAMS)
    assert [point["vdd_v"] for point in found] == SUPPLIES


def test_collect_refuses_a_supply_that_did_not_take():
    found = supply_run(SUPPLIES[:2] + [1.8] + SUPPLIES[3:])
    with pytest.raises(vco.BenchError, match=r"point 3 \(VCON 0.5 VDD, 1.26 V\): ngspice ran at 1.8 V"):
        vco.collect(found, SUPPLY_PARAMS)


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-6, True), (1 - 0.9e-6, True), (1 + 1.1e-6, False),
                                           (1 - 1.1e-6, False)])
def test_collect_reported_supply_within_a_millionth(scale, passes):
    found = supply_run(SUPPLIES[:2] + [1.26 * scale] + SUPPLIES[3:])
    if passes:
        assert vco.collect(found, SUPPLY_PARAMS)[2]["vdd_v"] == pytest.approx(1.26 * scale)
    else:
        with pytest.raises(vco.BenchError, match="point 3 .*where the bench asks for 1.26 V"):
            vco.collect(found, SUPPLY_PARAMS)


def test_collect_refuses_a_missing_supply():
    found = supply_run()
    del found["vdd_4_v"]
    with pytest.raises(vco.BenchError, match="no vdd_4_v"):
        vco.collect(found, SUPPLY_PARAMS)


def test_collect_temperatures():
    found = figures(shares=[0.5] * 3)
    found.update({"temp_1_c": -20, "temp_2_c": 27, "temp_3_c": 27})
    with pytest.raises(vco.BenchError, match="point 3 .*ran at 27 C where the bench asks for 85 C"):
        vco.collect(found, TEMP_PARAMS)
    found["temp_3_c"] = 85
    assert [point["temp_c"] for point in vco.collect(found, TEMP_PARAMS)] == TEMPS


# supply sensitivity

def test_supply_sensitivity_worked_by_hand():
    # f(1.62 V) = 10 Hz, f(1.8 V) = 12 Hz, f(1.98 V) = 15 Hz:
    # (15 - 10) / 0.36 / 12 * 100 = 115.740741 %/V
    found = vco.supply_figures(at_supplies([1, 2, 4, 8, 10, 12, 15]), 1.8)
    assert found["sens_pct_per_v"] == pytest.approx(115.740741, abs=1e-6)


def test_supply_sensitivity_falling():
    # the same frequencies the other way round: (10 - 15) / 0.36 / 12 * 100
    found = vco.supply_figures(at_supplies([1, 2, 4, 8, 15, 12, 10]), 1.8)
    assert found["sens_pct_per_v"] == pytest.approx(-115.740741, abs=1e-6)


def test_supply_sensitivity_at_another_supply():
    # at 1.26 V: (f(1.44) - f(1.08)) / 0.36 / f(1.26) = (8 - 2) / 0.36 / 4 * 100 = 416.666667 %/V
    found = vco.supply_figures(at_supplies([1, 2, 4, 8, 10, 12, 15]), 1.26)
    assert found["sens_pct_per_v"] == pytest.approx(416.666667, abs=1e-6)


@pytest.mark.parametrize("offset, found", [(0.9e-6, True), (1.1e-6, False)])
def test_supply_point_matched_within_a_microvolt(offset, found):
    points = at_supplies([1, 2, 4, 8, 10, 12, 15], SUPPLIES[:6] + [1.98 + offset])
    if found:
        vco.supply_figures(points, 1.8)
    else:
        with pytest.raises(vco.BenchError, match="needs a point at 1.98 V"):
            vco.supply_figures(points, 1.8)


@pytest.mark.parametrize("change, message", [
    (lambda points: points.pop(6), "needs a point at 1.98 V"),
    (lambda points: points.pop(5), "needs a point at 1.8 V"),
    (lambda points: points.append(dict(points[5])), "two points at 1.8 V"),
    (lambda points: points[4].update(freq_hz=0), "frequency at 1.62 V must be a finite positive"),
    (lambda points: points[4].update(freq_hz=-10), "frequency at 1.62 V must be a finite positive"),
    (lambda points: points[6].update(freq_hz="15"), "frequency at 1.98 V must be a finite positive"),
    (lambda points: points[2].update(vdd_v="1.26"), "point 3 has no V"),
    (lambda points: points[2].pop("vdd_v"), "point 3 has no V"),
])
def test_supply_sensitivity_refuses(change, message):
    points = at_supplies([1, 2, 4, 8, 10, 12, 15])
    change(points)
    with pytest.raises(ValueError, match=message):
        vco.supply_figures(points, 1.8)


def test_supply_sensitivity_needs_a_point_below_the_low_corner():
    # a corner at 0.9 V would need 0.72 V, which the bench does not hold
    with pytest.raises(vco.BenchError, match="needs a point at 0.72 V"):
        vco.supply_figures(at_supplies([1, 2, 4, 8, 10, 12, 15]), 0.9)


# temperature drift

def test_drift_worked_by_hand():
    # f(-20 C) = 4 Hz, f(27 C) = 8 Hz, f(85 C) = 20 Hz: (20 - 4) / 105 / 8 * 100 = 1.904762 %/C
    assert vco.temp_figures(at_temps([4, 8, 20]))["drift_pct_per_c"] == pytest.approx(1.904762, abs=1e-6)


def test_drift_falling_and_in_any_order():
    assert vco.temp_figures(at_temps([20, 8, 4]))["drift_pct_per_c"] == pytest.approx(-1.904762, abs=1e-6)
    shuffled = at_temps([20, 4, 8], [85, -20, 27])
    assert vco.temp_figures(shuffled)["drift_pct_per_c"] == pytest.approx(1.904762, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda points: points.pop(0), "needs a point at -20 C"),
    (lambda points: points.pop(1), "needs a point at 27 C"),
    (lambda points: points[2].update(temp_c=84.9), "needs a point at 85 C"),
    (lambda points: points.append(dict(points[1])), "two points at 27 C"),
    (lambda points: points[1].update(freq_hz=0), "frequency at 27 C must be a finite positive"),
    (lambda points: points[0].update(freq_hz=float("nan")), "frequency at -20 C must be a finite positive"),
    (lambda points: points[0].update(temp_c=None), "point 1 has no C"),
])
def test_drift_refuses(change, message):
    points = at_temps([4, 8, 20])
    change(points)
    with pytest.raises(ValueError, match=message):
        vco.temp_figures(points)


# the commands under signoff

def signoff_environ(tmp_path, vdd="1.8"):
    environ = {name: str(tmp_path) for name in vco.ENVIRONMENT}
    environ.update(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD=vdd)
    return environ


def fake_points(frequencies, key, values):
    return [{"vcon_v": 0.9, "periods_ms": [1e3 / value] * 4, "freq_hz": value, key: condition}
            for condition, value in zip(values, frequencies)]


def test_supply_command_prints(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(vco, "run", lambda *args: fake_points([1, 2, 4, 8, 10, 12, 15], "vdd_v", SUPPLIES))
    assert vco.main(["supply"], environ=signoff_environ(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"freq_hz = {value:g}" for value in (1, 2, 4, 8, 10, 12, 15)] + ["sens_pct_per_v = 115.741"]


def test_supply_command_fails_at_the_low_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(vco, "run", lambda *args: fake_points([1, 2, 4, 8, 10, 12, 15], "vdd_v", SUPPLIES))
    assert vco.main(["supply"], environ=signoff_environ(tmp_path, vdd="0.9")) == 1
    output = capsys.readouterr()
    assert "sens_pct_per_v" not in output.out
    assert "needs a point at 0.72 V" in output.err


def test_temp_command_prints(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(vco, "run", lambda *args: fake_points([4, 8, 20], "temp_c", TEMPS))
    assert vco.main(["temp"], environ=signoff_environ(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["freq_hz = 4", "freq_hz = 8", "freq_hz = 20", "drift_pct_per_c = 1.90476"]


# the temperature bench on the schematic against the hand model

def run_temp_bench(folder):
    print(f"temp tt: running in {folder}", file=sys.stderr, flush=True)
    return vco.run_condition("temp", "tt", folder)


BACKGROUND = {"temp_bench": run_temp_bench}


@pytest.fixture(scope="module")
def temp_bench(background, request):
    return background.future(request)


def test_drift_against_the_hand_model(temp_bench):
    # The model's drift at tt, from its own periods at -20, 27 and 85 C. The model
    # is within about 7 % of the ring, so a 15 % band catches a factor of 2 or a
    # wrong sign.
    model = {name: 1 / period.Stage(name).delays(0.5)["period"] for name in ("tt_m20c", "tt", "tt_85c")}
    expected = (model["tt_85c"] - model["tt_m20c"]) / 105 / model["tt"] * 100
    points = temp_bench.result()
    drift = vco.temp_figures(points)["drift_pct_per_c"]
    shown = ", ".join(f"{point['temp_c']:g} C {point['freq_hz']:.4g} Hz" for point in points)
    print(f"{shown}; drift {drift:.3f} %/C against the model's {expected:.3f} %/C")
    assert expected > 0
    assert drift == pytest.approx(expected, rel=0.15)
