# Stage bench figures and the capacitor study

import math

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import capacitor, stage
from abbmatchcells.blocks import delay_stage


@pytest.mark.parametrize("nominal, larger, expected", [(50, 55, 10), (55, 50, -9.0909)])
def test_sensitivity_both_ways(nominal, larger, expected):
    assert stage.sensitivity(nominal, larger) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("nominal, larger", [(0, 5), (5, -1), (float("nan"), 5)])
def test_sensitivity_refuses_bad_td(nominal, larger):
    with pytest.raises(ValueError):
        stage.sensitivity(nominal, larger)


def test_first_node_both_orders():
    assert stage.first_node(3.0, 12.0) == "N1"
    assert stage.first_node(12.0, 3.0) == "N2"
    assert stage.first_node(3.0, 3.001) == "N1"


@pytest.mark.parametrize("n1, n2", [(3.0, 3.0), (-1, 2), (2, float("nan"))])
def test_first_node_refuses_ties_and_garbage(n1, n2):
    with pytest.raises(ValueError):
        stage.first_node(n1, n2)


def test_tenth_keeps_the_length_when_it_can():
    # 4 units of 2/4 um: 32 um2, a tenth is 3.2 um2 = 0.8/4
    w, l, share = stage.tenth({"w": 2, "l": 4, "units": 4})
    assert (w, l) == (0.8, 4) and share == pytest.approx(0.1)


def test_tenth_shortens_a_single_unit():
    # one 2/4 unit: 0.8 um2 = 2/0.4, since 0.2 um is under the narrowest device
    w, l, share = stage.tenth({"w": 2, "l": 4, "units": 1})
    assert (w, l) == (2, 0.4) and share == pytest.approx(0.1)


def test_tenth_refuses_a_tiny_capacitor():
    with pytest.raises(ValueError):
        stage.tenth({"w": 0.42, "l": 0.15, "units": 1})


def test_collect_fails_on_a_missing_point():
    found = {f"{name}_p{k}": 1.0 for name in stage.FIGURES for k in range(1, 8)}
    assert stage.collect(found, "tt", "nominal")["td_ms"] == [1.0] * 7
    del found["td_ms_p5"]
    with pytest.raises(spice.SimulationError, match="td_ms_p5"):
        stage.collect(found, "tt", "nominal")


def test_deck_refuses_an_override_it_cannot_place(monkeypatch, tmp_path):
    sizes = delay_stage.load()
    deck = tmp_path / "stage.sp"
    deck.write_text(stage.DECK.read_text().replace(".param tshare=", ".param share="))
    monkeypatch.setattr(stage, "DECK", deck)
    with pytest.raises(ValueError, match="tshare"):
        stage.deck(sizes, "tt", "nominal", tshare=0.001)


def test_deck_adds_a_tenth_on_the_right_node():
    sizes = delay_stage.load()
    text = stage.deck(sizes, "tt", "c1")
    assert "XEXTRA vcond xdut.n1 vcond vcond sky130_fd_pr__pfet_01v8" in text
    text = stage.deck(sizes, "tt", "c2")
    assert "xdut.n2" in text and "XEXTRA" in text
    assert "XEXTRA" not in stage.deck(sizes, "tt", "nominal")


@pytest.mark.parametrize("values, expected", [([1, 1, 1], 0), ([9, 11], 0.141421)])
def test_spread(values, expected):
    assert stage.spread(values) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("values", [[5], [1, 0], [1, -1]])
def test_spread_refuses(values):
    with pytest.raises(ValueError):
        stage.spread(values)


def test_limits_come_from_the_specification():
    bound = stage.limits()
    assert bound == {"r2": 0.98, "gain": 15, "current": 5}


def test_capacitor_collect_fails_on_a_missing_point():
    found = {f"c_ff_p{k}_g{g}": 10.0 for k in range(1, 8) for g in range(11)}
    assert len(capacitor.collect(found, "tt")) == 77
    del found["c_ff_p3_g7"]
    with pytest.raises(spice.SimulationError, match="c_ff_p3_g7"):
        capacitor.collect(found, "tt")


def test_capacitor_study_at_one_point(tmp_path):
    # tox 4.15 nm gives Cox = 3.9 * 8.854e-3 / 4.15 = 8.32 fF/um2, so a 2/4 um gate
    # in accumulation holds 66.6 fF before overlap and fringe
    results = capacitor.run(2, 4, conditions=[("tt", 27, 1.8)], folder=tmp_path)
    table = results[("tt", 27, 1.8)]
    value = table[(0.2, 1.0)]
    print(f"gate 1.8 V, VCON 0.36 V: {value:.2f} fF")
    assert 60 < value < 70
    assert math.isclose(table[(0.2, 0.8)], table[(0.4, 1.0)], rel_tol=1e-3)


def test_capacitance_grouped_by_gate_to_vcon():
    # (VCON 0.2, gate 0.4) and (VCON 0.4, gate 0.6) of 1.8 V share 0.36 V; their mean is 11 fF
    table = {(0.2, 0.4): 10.0, (0.4, 0.6): 12.0, (0.2, 0.2): 5.0}
    curve, spread = capacitor.by_difference(table)
    assert curve == {0.0: 5.0, 0.36: 11.0}
    assert spread == pytest.approx(2.0)


def test_swing_of_a_linear_capacitance():
    # C = 10 + d fF against gate-to-VCON voltage d; a 0.2 V swing from 1.8 V has a
    # mean of 11.7 - VCON, so f = 1 / (11.7 - VCON): at 0.9 V the slope is
    # 1 / 10.8^2 per volt and the gain 100 / 10.8 = 9.26 %/V
    curve = {round(-1.8 + 0.18 * k, 2): 10 + (-1.8 + 0.18 * k) for k in range(21)}
    figures = capacitor.swing(curve, 1.8, 0.2)
    assert figures["gain_pct_per_v"] == pytest.approx(9.26, rel=0.01)
    assert figures["r2"] > 0.999


def test_swing_refuses_a_range_outside_the_study():
    curve = {0.0: 10.0, 0.9: 12.0}
    with pytest.raises(ValueError):
        capacitor.swing(curve, 1.8, 0.2)
    with pytest.raises(ValueError):
        capacitor.swing(curve, 1.8, 2.0)
