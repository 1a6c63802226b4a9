# Ring of three delay stages from rest

import math
import sys

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import ring
from abbmatchcells.blocks import delay_stage

VDD = 1.8


MEASURED = 3


def swinging(**change):
    """Figures of a ring that makes exactly the measured count of settled periods."""
    figures = {"edges": MEASURED + 1, "measured": MEASURED, "vdd_v": VDD, "period_ms": 150.0}
    for name in ring.OUTPUTS:
        figures[f"{name}_min"] = -0.05
        figures[f"{name}_max"] = 1.79
    figures.update(change)
    return figures


def test_oscillates_at_the_count():
    assert ring.oscillates(swinging())


def test_rests_one_edge_short():
    assert not ring.oscillates(swinging(edges=MEASURED))


def test_no_edges_rests():
    figures = swinging(edges=0)
    del figures["period_ms"]
    assert not ring.oscillates(figures)


def test_swing_at_the_low_limit():
    assert ring.oscillates(swinging(out2_min=ring.SWING * VDD))
    assert not ring.oscillates(swinging(out2_min=ring.SWING * VDD + 1e-6))


def test_swing_at_the_high_limit():
    assert ring.oscillates(swinging(out3_max=(1 - ring.SWING) * VDD))
    assert not ring.oscillates(swinging(out3_max=(1 - ring.SWING) * VDD - 1e-6))


def test_short_swing_on_either_output():
    short = ring.SWING * VDD + 0.01
    assert not ring.oscillates(swinging(out1_min=short, out3_min=0.0))
    assert not ring.oscillates(swinging(out1_min=0.0, out3_min=short))


@pytest.mark.parametrize("name", ["edges", "measured", "vdd_v", "period_ms", "out2_max", "out3_min"])
def test_missing_figure(name):
    figures = swinging()
    del figures[name]
    with pytest.raises(ValueError, match=name):
        ring.oscillates(figures)


@pytest.mark.parametrize("edges", [3.5, -1, math.nan, "4"])
def test_garbled_edge_figure(edges):
    with pytest.raises(ValueError, match="edges"):
        ring.oscillates(swinging(edges=edges))


def test_edge_count():
    assert ring.edge_count("points = 7254\nedges = 7\nperiod_ms = 159.2\n", "tt") == 7
    assert ring.edge_count("edges = 0\n", "tt") == 0


@pytest.mark.parametrize("log, message", [
    ("period_ms = 159.2\n", "no 'edges ='"),
    ("edges = 7.5\n", "garbled"),
    ("edges = seven\n", "garbled"),
    ("edges = -1\n", "garbled"),
    ("edges =\n", "garbled"),
    ("edges = 7\nedges = 8\n", "2 'edges ='"),
])
def test_edge_count_fails(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        ring.edge_count(log, "tt")


def test_fallback_operating_point_fails():
    log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(spice.SimulationError, match="transient op"):
        ring.collect({}, log + "edges = 7\n", "tt")


def logged(periods, **change):
    """Figures as spice.figures reads them from a ring log with the given periods."""
    found = {name: 1.0 for name in ring.FIGURES}
    found.update(settle_count=3, measured=MEASURED, td_ring_ms=49.0, tf_ring_ms=1.4, iavg_na=0.015)
    found.update({f"period_{k}_ms": value for k, value in enumerate(periods, start=1)})
    found.update(change)
    return found


def test_collect_settled():
    # the last three of 160, 150.5, 150.2, 150.3, 150.25 ms agree, and the run settles after one
    periods = [160.0, 150.5, 150.2, 150.3, 150.25]
    figures = ring.collect(logged(periods), "edges = 6\n", "tt")
    print(figures["periods_ms"], figures["settled_after"], figures["period_ms"])
    assert figures["periods_ms"] == periods
    assert figures["settled_after"] == 1
    assert figures["period_ms"] == pytest.approx(450.75 / 3)
    assert figures["td_ring_ms"] == 49.0 and figures["tf_ring_ms"] == 1.4


def test_collect_fails_a_run_that_does_not_settle():
    periods = [150.0, 152.0, 154.0, 156.0, 158.0]
    with pytest.raises(spice.SimulationError, match="did not settle.*150, 152, 154, 156, 158"):
        ring.collect(logged(periods), "edges = 6\n", "tt")


def test_collect_fails_a_run_that_settles_late():
    periods = [100.0, 120.0, 140.0, 160.0, 150.0, 150.0, 150.0]
    assert ring.collect(logged(periods, settle_count=4), "edges = 8\n", "tt")["settled_after"] == 4
    with pytest.raises(spice.SimulationError, match="within 3 periods"):
        ring.collect(logged(periods), "edges = 8\n", "tt")


def test_collect_missing_figure():
    found = logged([150.0] * 3)
    del found["kick_mv"]
    with pytest.raises(spice.SimulationError, match="no kick_mv"):
        ring.collect(found, "edges = 4\n", "tt")


def test_collect_without_the_measured_count_takes_no_period():
    figures = ring.collect(logged([150.0, 150.0]), f"edges = {MEASURED}\n", "tt")
    assert "period_ms" not in figures and not ring.oscillates(figures)


def test_collect_needs_the_delays_in_the_ring():
    found = logged([150.0] * 3)
    del found["tf_ring_ms"]
    with pytest.raises(spice.SimulationError, match="no tf_ring_ms"):
        ring.collect(found, "edges = 4\n", "tt")


@pytest.mark.parametrize("periods, edges", [
    ([150.0, 150.0], 4),                      # a period missing
    ([150.0, 150.0, 150.0, 150.0], 4),        # one period too many
])
def test_collect_periods_against_the_edges(periods, edges):
    with pytest.raises(spice.SimulationError, match="printed for"):
        ring.collect(logged(periods), f"edges = {edges}\n", "tt")


def test_collect_skipped_period_number():
    found = logged([150.0] * 3)
    found["period_4_ms"] = found.pop("period_3_ms")
    with pytest.raises(spice.SimulationError, match=r"\[1, 2, 4\]"):
        ring.collect(found, "edges = 4\n", "tt")


def test_against_the_stage_bench_worked_by_hand():
    # ring 158.41 ms against 3 x 51.49 = 154.47 ms is +2.55 %, and against
    # 3 x (51.49 + 1.595) = 159.255 ms is -0.53 %
    error = ring.against_stage({"period_ms": 158.41, "td_ms": 51.49, "delay_ms": 53.085})
    assert error["td"] == pytest.approx(0.02551, abs=1e-5)
    assert error["td_tf"] == pytest.approx(-0.00531, abs=1e-5)


@pytest.mark.parametrize("td, within", [
    (47.6, True),     # a third of 150 is 50: 4.8 % short
    (47.4, False),    # 5.2 % short
    (52.4, True),     # 4.8 % long
    (52.6, False),    # 5.2 % long
])
def test_stage_estimate_at_the_limit(td, within):
    assert ring.estimates({"period_ms": 150.0, "td_ms": td}) is within


@pytest.mark.parametrize("figures", [{"td_ms": 50.0}, {"period_ms": "150", "td_ms": 50.0},
                                     {"period_ms": 150.0}, {"period_ms": 150.0, "td_ms": math.nan}])
def test_stage_estimate_refuses_garbled_figures(figures):
    with pytest.raises(ValueError):
        ring.estimates(figures)


def test_bound():
    assert ring.bound(40.0) == pytest.approx(40e-3 * ring.STAGES * ring.HEADROOM)
    assert ring.bound(80.0) == pytest.approx(2 * ring.bound(40.0))
    for td in (0, -1.0, math.nan, math.inf, None, True):
        with pytest.raises(ValueError):
            ring.bound(td)


def test_rest_point_needs_the_timing_nodes():
    with pytest.raises(spice.SimulationError, match="xs.n2"):
        ring.rest_point({"out": 1.49, "xs.n1": 0.45, "vbn": 0.11}, "tt")


def test_deck_holds_every_stage_node():
    rest = {"out": 1.49, "xs.n1": 0.45, "xs.n2": 1.37, "xs.t1": 0.45}
    text = ring.deck(delay_stage.load(), "tt", 0.2, rest)
    held = [line for line in text.splitlines() if line.startswith(".ic")]
    print("\n".join(held))
    assert len(held) == ring.STAGES
    for k in range(1, ring.STAGES + 1):
        words = held[k - 1].split()[1:]
        assert sorted(word.split("=")[0] for word in words) == \
            sorted([f"v(out{k})", f"v(xs{k}.n1)", f"v(xs{k}.n2)", f"v(xs{k}.t1)"])
    assert ".param tbound=0.2 " in text


def test_guard_ends_a_long_run(tmp_path):
    sizes = delay_stage.load()
    rest = ring.rest_point(spice.run(ring.rest_deck(sizes, "tt"), tmp_path / "rest"), "tt")
    text = ring.deck(sizes, "tt", 0.2, rest)
    assert "steps=200000" in text
    with pytest.raises(spice.SimulationError, match="before the end of the window"):
        spice.run(text.replace("steps=200000", "steps=300"), tmp_path / "ring")


def run_corners(folder):
    print(f"ring: {len(spice.CORNERS)} corners in {folder}, a thread for each run", file=sys.stderr, flush=True)
    return ring.run_corners(spice.CORNERS, folder=folder, workers=len(spice.CORNERS))


BACKGROUND = {"corners": run_corners}


@pytest.fixture(scope="module")
def corners(background, request):
    return background.result(request)


def test_drifting_ring_fails_plainly(tmp_path):
    # VCON ramps from 0.5 to 0.8 VDD over the window, so no two periods agree
    sizes = delay_stage.load()
    rest = ring.rest_point(spice.run(ring.rest_deck(sizes, "tt"), tmp_path / "rest"), "tt")
    text = ring.deck(sizes, "tt", 0.2, rest)
    text = text.replace("VCON vcon 0 {vcon_share*vdd}", "VCON vcon 0 pwl(0 {vcon_share*vdd} 1.4 {0.8*vdd})")
    assert "pwl(" in text
    found = spice.run(text, tmp_path / "ring")
    log = (tmp_path / "ring" / "run.out").read_text()
    with pytest.raises(spice.SimulationError, match="did not settle") as failure:
        ring.collect(found, log, "tt with VCON ramped")
    print(failure.value)


@pytest.mark.parametrize("corner", spice.CORNERS)
def test_leaves_rest_and_oscillates(corners, corner):
    figures = corners[corner]
    if isinstance(figures, Exception):
        pytest.fail(f"{corner}: {figures}")
    rest = ", ".join(f"{name} {figures['op_' + name]:.4f} V"
                     for name in ("out1", "out2", "out3", "n1_xs1", "n2_xs1", "n1_xs2", "n2_xs2",
                                  "n1_xs3", "n2_xs3"))
    period = f"{figures['period_ms']:.2f} ms" if "period_ms" in figures else "none"
    print(f"{corner}: rest {rest}")
    print(f"{corner}: kick {figures['kick_mv']:.3f} mV, window {figures['window_ms']:.0f} ms, "
          f"edges {figures['edges']}, settled period {period}")
    print(f"{corner}: periods " + ", ".join(f"{value:.3f}" for value in figures["periods_ms"]) + " ms, "
          f"settled after {figures.get('settled_after', 'none')}")
    for name in ring.OUTPUTS:
        print(f"{corner}: {name} from {figures[name + '_min']:.3f} V to {figures[name + '_max']:.3f} V")

    # keep the perturbation of thermal-noise size, because a larger one would start the ring by force
    assert 0 < figures["kick_mv"] < 1.0, f"{corner}: the kick moved N1 by {figures['kick_mv']} mV"
    assert ring.oscillates(figures), f"{corner}: the ring rests or swings short: {figures}"


@pytest.mark.parametrize("corner", spice.CORNERS)
def test_stage_bench_estimates_the_ring(corners, corner):
    figures = corners[corner]
    if isinstance(figures, Exception):
        pytest.fail(f"{corner}: {figures}")
    error = ring.against_stage(figures)
    print(f"{corner}: ring {figures['period_ms']:.2f} ms, 3 Td {3 * figures['td_ms']:.2f} ms "
          f"({error['td'] * 100:+.2f} %), 3 (Td + Tf) {3 * figures['delay_ms']:.2f} ms "
          f"({error['td_tf'] * 100:+.2f} %)")
    print(f"{corner}: Td {figures['td_ring_ms']:.2f} ms in the ring, {figures['td_ms']:.2f} ms on the bench; "
          f"Tf {figures['tf_ring_ms']:.3f} ms in the ring, {figures['tf_ms']:.3f} ms on the bench")
    assert ring.estimates(figures), f"{corner}: Td is more than 5 % from a third of the ring's period"
