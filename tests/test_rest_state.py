# Ring of three delay stages from rest

import math

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import ring
from abbmatchcells.blocks import delay_stage

VDD = 1.8
WORKERS = 3


def swinging(**change):
    """Figures of a ring that makes exactly the least count of whole periods."""
    figures = {"edges": ring.PERIODS + 1, "vdd_v": VDD, "period_ms": 150.0}
    for name in ring.OUTPUTS:
        figures[f"{name}_min"] = -0.05
        figures[f"{name}_max"] = 1.79
    figures.update(change)
    return figures


def test_oscillates_at_the_count():
    assert ring.oscillates(swinging())


def test_rests_one_edge_short():
    assert not ring.oscillates(swinging(edges=ring.PERIODS))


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


@pytest.mark.parametrize("name", ["edges", "vdd_v", "period_ms", "out2_max", "out3_min"])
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


def logged(**change):
    """Figures as spice.figures reads them from a ring log that swings."""
    found = {name: 1.0 for name in ring.FIGURES}
    found["period_ms"] = 150.0
    found.update(change)
    return found


def test_collect():
    figures = ring.collect(logged(), "edges = 4\n", "tt")
    assert figures["edges"] == 4 and figures["period_ms"] == 150.0


def test_collect_missing_figure():
    found = logged()
    del found["kick_mv"]
    with pytest.raises(spice.SimulationError, match="no kick_mv"):
        ring.collect(found, "edges = 4\n", "tt")


def test_collect_edges_without_period():
    found = logged()
    del found["period_ms"]
    assert "period_ms" not in ring.collect(found, f"edges = {ring.PERIODS}\n", "tt")
    with pytest.raises(spice.SimulationError, match="no period_ms"):
        ring.collect(found, f"edges = {ring.PERIODS + 1}\n", "tt")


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


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    print(f"\nring: {len(spice.CORNERS)} corners in {folder}, {WORKERS} ngspice processes at most")
    return ring.run_corners(spice.CORNERS, folder=folder, workers=WORKERS)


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
          f"edges {figures['edges']}, period {period} (Td {figures['td_ms']:.2f} ms)")
    for name in ring.OUTPUTS:
        print(f"{corner}: {name} from {figures[name + '_min']:.3f} V to {figures[name + '_max']:.3f} V")

    # keep the perturbation of thermal-noise size, because a larger one would start the ring by force
    assert 0 < figures["kick_mv"] < 1.0, f"{corner}: the kick moved N1 by {figures['kick_mv']} mV"
    assert ring.oscillates(figures), f"{corner}: the ring rests or swings short: {figures}"
