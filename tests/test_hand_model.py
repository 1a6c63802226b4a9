# Hand model of the period against ngspice

import sys

import pytest

from abbmatchcells import conditions, spice
from abbmatchcells.bench import ring, stage
from abbmatchcells.blocks import delay_stage
from abbmatchcells.model import capacitance, check, fit, period


@pytest.fixture(scope="module")
def tt():
    return period.Stage("tt")


def cells():
    return "\n".join(s.text() for s in delay_stage.subcircuits(delay_stage.load()))


def run_settled_ring(folder):
    pair = ("tt", check.POINT)
    expected = {pair: period.Stage("tt").delays(0.5)["period"]}
    print(f"ring: tt point {check.POINT} in {folder}", file=sys.stderr, flush=True)
    return ring.run_points([pair], folder=folder, workers=1, expected=expected)[pair]


BACKGROUND = {"settled_ring": run_settled_ring}


@pytest.fixture(scope="module")
def settled_ring(background, request):
    return background.future(request)


def test_model_within_factor_of_settled_ring_at_tt(tt, settled_ring):
    model = tt.delays(0.5)
    figures = settled_ring.result()
    if isinstance(figures, Exception):
        raise figures
    value = check.ratio(model["period"] * 1e3, figures["period_ms"])
    current = model["i_ring"] * 1e9 / figures["iavg_na"]
    print(f"model {model['period'] * 1e3:.2f} ms, settled ring {figures['period_ms']:.2f} ms after "
          f"{figures['settled_after']} periods, ratio {value:.3f}; Td {model['td'] * 1e3:.2f} against "
          f"{figures['td_ring_ms']:.2f} ms, Tf {model['tf'] * 1e3:.3f} against {figures['tf_ring_ms']:.3f} ms; "
          f"current {model['i_ring'] * 1e9:.4f} against {figures['iavg_na']:.4f} nA")
    assert check.agrees(model["period"] * 1e3, figures["period_ms"])
    assert figures["period_ms"] < period.headroom(model["period"]) * 1e3
    # the supply current leaves out the off devices' leakage, so it is only held to a factor under 2
    assert 0.6 < current < 1.3


def test_trip_level_against_stage_bench(tt, tmp_path):
    # OUT falls once N2 has risen, so N1 is then a little under the model's trip level
    found = spice.run(stage.deck(delay_stage.load(), "tt", "nominal", points=[check.POINT]), tmp_path)
    fire = stage.collect(found, "tt", "nominal", points=[check.POINT])["n1_fire_v"][0]
    level = tt.trip()["trip_v"]
    print(f"trip level {level:.4f} V, N1 at OUT's fall {fire:.4f} V")
    assert level > fire
    assert level / fire - 1 < 0.2


@pytest.mark.parametrize("name", list(conditions.MODELLED))
def test_bias_against_operating_point(name, tmp_path):
    process, temp, vdd = conditions.lookup(name)
    deck = "\n".join(["bias operating point", spice.header(process, temp, vdd).rstrip(), cells(),
                      "VDD vdd 0 {vdd}", "XBIAS vdd 0 vbn vbp delay_bias", ".control", "op",
                      "let vbn = v(vbn)", "let vbp = v(vbp)",
                      "let reference = @m.xbias.xdiode_n_1.msky130_fd_pr__nfet_01v8[id]",
                      "echo vbn = $&vbn", "echo vbp = $&vbp", "echo reference = $&reference",
                      ".endc", ".end"])
    found = spice.run(deck, tmp_path)
    model = period.Stage(name)
    # the kit's [id] is the channel alone, so the model's diode is taken without its junction
    kind, values, vth = model.devices["n"]
    bias = fit.bias_of(kind, model.bias["vbn"], model.bias["vbn"], 0.0, 0.0)
    channel = float(fit.parts(values, bias, vth, temp)[0])
    print(f"{name}: VBN {model.bias['vbn']:.4f} against {found['vbn']:.4f} V, VBP {model.bias['vbp']:.4f} "
          f"against {found['vbp']:.4f} V, reference {channel * 1e12:.4f} against {found['reference'] * 1e12:.4f} pA, "
          f"{(channel / found['reference'] - 1) * 100:+.2f} %")
    assert model.bias["vbn"] == pytest.approx(found["vbn"], abs=0.003)
    assert model.bias["vbp"] == pytest.approx(found["vbp"], abs=0.01)
    assert channel == pytest.approx(found["reference"], rel=0.1, abs=0)


def test_sink_against_dc_points(tt, tmp_path):
    sink = delay_stage.load()["stage"]["sink"]
    deck = "\n".join(["sink at two drain voltages", spice.header("tt").rstrip(), cells(),
                      "VDD vdd 0 {vdd}", "VN1 n1 0 1.8", "XBIAS vdd 0 vbn vbp delay_bias",
                      f"XSINK n1 vbn 0 0 sky130_fd_pr__nfet_01v8 w={sink['w']:g} l={sink['l']:g}", ".control",
                      "op", "let high = -i(vn1)", "echo sink_high = $&high",
                      "alter vn1 dc = 0.45", "op", "let low = -i(vn1)", "echo sink_low = $&low",
                      ".endc", ".end"])
    found = spice.run(deck, tmp_path)
    print(f"sink {tt.sink(1.8) * 1e12:.4f} against {found['sink_high'] * 1e12:.4f} pA at 1.8 V, "
          f"{tt.sink(0.45) * 1e12:.4f} against {found['sink_low'] * 1e12:.4f} pA at 0.45 V")
    assert tt.sink(1.8) == pytest.approx(found["sink_high"], rel=0.05, abs=0)
    assert tt.sink(0.45) == pytest.approx(found["sink_low"], rel=0.05, abs=0)


def test_parasitic_method_gives_back_c1(tmp_path):
    # the N1 deck run with C1 in place, less the committed parasitic curve, must be C1's own curve
    body = capacitance.DECK.read_text().split("\n", 1)[1]
    deck = "\n".join(["N1 with C1", spice.header("tt").rstrip(), cells(), body])
    found = capacitance.levels(spice.run(deck, tmp_path), "N1 with C1", 1.8)
    curves = capacitance.load()["tt"]
    c1 = dict(curves["c1"])
    for (node, total), (_, parasitic) in zip(found, curves["n1"]):
        difference = round(node - 0.9, 2)
        print(f"N1 {node:.2f} V: {total - parasitic:.3f} fF against C1 {c1[difference]:.3f} fF")
        assert total - parasitic == pytest.approx(c1[difference], rel=0.01)


@pytest.mark.parametrize("model, ngspice, expected", [
    (149.99, 100, True), (150.01, 100, False),
    (100, 149.99, True), (100, 150.01, False),
    (100, 100, True),
])
def test_agrees_within_factor(model, ngspice, expected):
    assert check.agrees(model, ngspice) is expected


@pytest.mark.parametrize("model, ngspice", [(0, 100), (100, -1), (float("nan"), 100), ("100", 100), (None, 1)])
def test_agrees_refuses_bad_periods(model, ngspice):
    with pytest.raises(ValueError):
        check.agrees(model, ngspice)


def test_agrees_refuses_a_factor_under_one():
    with pytest.raises(ValueError, match="factor"):
        check.agrees(100, 100, factor=0.5)


def test_headroom_worked_by_hand():
    # 0.2 s times 1.5 is 0.3 s, and times 2.3 more for a mismatch run 0.69 s
    assert period.headroom(0.2) == pytest.approx(0.3)
    assert period.headroom(0.2, mismatch=True) == pytest.approx(0.69)


@pytest.mark.parametrize("value", [0, -0.1, float("inf"), None, True])
def test_headroom_refuses_bad_periods(value):
    with pytest.raises(period.ModelError):
        period.headroom(value)


def test_bound_holds_the_longest_point(tt):
    periods = [tt.delays(share)["period"] for share in period.FRACTIONS]
    assert period.bound("tt") == pytest.approx(1.5 * max(periods))
    assert max(periods) == periods[0]


def test_low_supply_slowing_differs_by_corner():
    # tt's slowing from 1.8 V to 0.9 V, taken 1.5 times either way, covers neither fs's
    # nor sf's, so each corner has fits of its own at 0.9 V
    slowing = {}
    for corner in ("tt", "ff", "ss", "fs", "sf"):
        slowing[corner] = period.bound(f"{corner}_0v9") / period.bound(corner)
        print(f"{corner}: the bound at 0.9 V is {slowing[corner]:.3f} times the bound at 1.8 V")
    assert slowing["fs"] > 1.5 * slowing["tt"]
    assert slowing["sf"] < slowing["tt"] / 1.5


def test_condition_without_fits_fails():
    fits = fit.load()
    del fits["ss"]
    with pytest.raises(period.ModelError, match="no device fits at ss"):
        period.Stage("ss", fits=fits)


def test_resized_role_fails():
    sizes = delay_stage.load()
    sizes["stage"]["sink"]["l"] *= 2
    with pytest.raises(period.ModelError, match="sink"):
        period.Stage("tt", sizes=sizes)


def test_resized_capacitor_fails():
    sizes = delay_stage.load()
    sizes["capacitor"]["c1"]["units"] = 2
    with pytest.raises(period.ModelError, match="C1's curve"):
        period.Stage("tt", sizes=sizes)


def test_unknown_condition_fails():
    with pytest.raises(ValueError, match="nokit"):
        period.Stage("nokit")


def test_vcon_outside_the_supply_fails(tt):
    with pytest.raises(period.ModelError, match="VCON"):
        tt.delays(1.2)


def test_missing_capacitance_table_fails(tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match="can't read"):
        capacitance.load(tmp_path / "none.toml")


@pytest.mark.parametrize("change", [
    ("c1_v = [", "c1_v = [9, "),
    ("n1_ff = [", "n1_ff = [-1, "),
    ("n2_v = [", "n2_x = ["),
    ("out_rise_ff = [", "out_rise_ff = [0.0, "),
    ("c1_size = [", "c1_size = [0, "),
])
def test_garbled_capacitance_table_fails(tmp_path, change):
    text = capacitance.TABLE.read_text()
    start = text.index("[tt]")
    block = text[start:text.index("\n[", start + 1)]
    path = tmp_path / "table.toml"
    path.write_text(block.replace(*change, 1) + "\n")
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.load(path)


def test_outside_lists_failed_and_distant_points():
    def result(model_ms, ring):
        return {"model": {"period": model_ms / 1e3}, "ring": ring}

    results = {("tt", 1): result(100, {"period_ms": 100.0}),
               ("tt", 2): result(160, {"period_ms": 100.0}),
               ("tt", 3): result(100, spice.SimulationError("no settled ring")),
               ("tt", 4): result(60, {"period_ms": 100.0})}
    missed = check.outside(results)
    print(missed)
    assert [(name, point) for name, point, _ in missed] == [("tt", 2), ("tt", 3), ("tt", 4)]


def test_line_fits_by_condition_skip_a_failed_ring():
    # ring frequency 5 + 2 VCON Hz exactly, model 10 % slower at every point: both lines have
    # R2 1 and the gain 2 / (5 + 2 x 0.9) = 29.41 %/V
    results = {}
    for point, share in enumerate(period.FRACTIONS, start=1):
        vcon = share * 1.8
        ring_ms = 1e3 / (5 + 2 * vcon)
        results[("tt", point)] = {"model": {"period": 1.1 * ring_ms / 1e3, "vcon": vcon},
                                  "ring": {"period_ms": ring_ms}}
        results[("ss", point)] = {"model": {"period": ring_ms / 1e3, "vcon": vcon},
                                  "ring": spice.SimulationError("no settled ring") if point == 3 else {"period_ms": ring_ms}}
    lines = check.fits_by_condition(results)
    assert set(lines) == {"tt"}
    model, settled = lines["tt"]
    assert settled["r2"] == pytest.approx(1.0) and model["r2"] == pytest.approx(1.0)
    assert settled["gain_pct_per_v"] == pytest.approx(29.4118, abs=1e-3)
    assert model["gain_pct_per_v"] == pytest.approx(29.4118, abs=1e-3)


def test_wiring_on_n1_worked_by_hand():
    # 10 fF more on N1 adds 10 fF times the integral of dV / I over the swing, here by
    # Simpson's rule over the trip level, the middle and VDD with the model's sink
    bare = period.Stage("tt")
    wired = period.Stage("tt", wiring={"N1": 10e-15})
    added = wired.delays(0.5)["td"] - bare.delays(0.5)["td"]
    trip, vdd = bare.trip()["trip_v"], bare.vdd

    def current(v):
        return bare.sink(v) - bare.reset_leak(v)

    hand = 10e-15 * (vdd - trip) / 6 * (1 / current(trip) + 4 / current((trip + vdd) / 2) + 1 / current(vdd))
    assert added == pytest.approx(hand, rel=0.02)
    assert 0.005 < added < 0.02


def test_wiring_refuses_an_unknown_net():
    with pytest.raises(ValueError, match="IN"):
        period.Stage("tt", wiring={"IN": 1e-15})
