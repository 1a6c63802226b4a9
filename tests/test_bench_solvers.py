# The solver that each bench's deck gets, from the analyses that ngspice will run

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import fixed_points, phases, ring, stage, startup, vco
from abbmatchcells.blocks import delay_stage


class Written(Exception):
    """Raised by the recorder in place of a run, so that no ngspice starts."""


@pytest.fixture
def recorded(monkeypatch):
    """spice.run replaced: the first deck that a bench hands it, with the solver chosen."""
    decks = []

    def record(deck, folder, name="run", init=spice.SPICEINIT, matrix=None):
        decks.append((name, spice.solver(deck, folder), matrix))
        raise Written(name)
    monkeypatch.setattr(spice, "run", record)
    return decks


@pytest.mark.parametrize("bench", ["sweep", "mc", "supply", "temp"])
def test_vco_benches_run_klu(tmp_path, recorded, bench):
    # the transient of these four is in benches/vco_points.inc, which the deck includes
    assert not spice.TRANSIENT.search(vco.BENCHES[bench].read_text())
    with pytest.raises(Written):
        vco.run_condition(bench, "tt", tmp_path)
    print(f"{bench}: {recorded}")
    assert recorded == [(bench, "klu", None)]


def test_phases_runs_klu(tmp_path, recorded):
    with pytest.raises(Written):
        phases.run_condition("tt", tmp_path)
    assert [chosen for _, chosen, _ in recorded] == ["klu"]


def test_search_runs_sparse(tmp_path, recorded):
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt"))
    with pytest.raises(Written):
        fixed_points.run_sweeps(tmp_path / "search", header, vco.SCHEMATIC, header, 1.8, 0.5,
                                {1: (1.8, 0)}, False, [(1, 0, 1.8, 0.9)])
    assert recorded == [("sweeps", "sparse", None)]


def test_startup_start_runs_klu(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt"))
    deck = startup.deck(header, vco.SCHEMATIC, {"tstop": 1.0})
    assert spice.solver(deck, tmp_path) == "klu"


def test_ring_runs_sparse_at_rest_and_klu_running():
    sizes = delay_stage.load()
    rest = {"out": 0.0, "xs.n1": 1.8, "xs.n2": 0.0}
    assert spice.solver(ring.rest_deck(sizes, "tt"), spice.ROOT) == "sparse"
    assert spice.solver(ring.deck(sizes, "tt", 1.0, rest), spice.ROOT) == "klu"


def test_stage_runs_klu():
    assert spice.solver(stage.deck(delay_stage.load(), "tt", "nominal"), spice.ROOT) == "klu"
