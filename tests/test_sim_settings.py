# Simulation settings against the Td of one stage

import re

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import compare, stage, vco

CONDITION = "tt"
POINT = 4  # VCON at half VDD


def deck_tshare():
    """The tmax share of Td that the stage bench uses by default."""
    match = re.search(r"^\.param tshare=(\S+)", stage.DECK.read_text(), re.MULTILINE)
    assert match, f"no '.param tshare=' line in {stage.DECK}"
    return float(match.group(1))


def deck_options(folder):
    """Options on the .option line of the deck that ran in a folder, the solver's own line aside."""
    solvers = {f".option {name}" for name in spice.SOLVERS.values()}
    lines = [line for line in (folder / "run.sp").read_text().splitlines()
             if line.startswith(".option") and line not in solvers]
    assert len(lines) == 1, f"{folder / 'run.sp'}: {len(lines)} .option lines"
    return dict(word.split("=", 1) for word in lines[0].split()[1:])


def measure(folder, label, tshare=None, **override):
    td = stage.td(CONDITION, POINT, folder=folder, tshare=tshare, **override)
    found = spice.figures((folder / "run.out").read_text())
    tmax = found[f"tmax_us_p{POINT}"]
    print(f"{label}: Td {td:.4f} ms, tmax {tmax:.2f} us")
    return td, tmax


def settle(name, reference, other, limit, figure="Td"):
    change = compare.change(reference, other)
    print(f"{name}: {figure} {reference:.4f} ms -> {other:.4f} ms, change {change * 100:.3f} % "
          f"(limit {limit * 100:g} %)")
    assert compare.within(reference, other, limit), \
        f"{name} moves {figure} by {change * 100:.3f} %, not under {limit * 100:g} %"


def test_timestep(tmp_path):
    share = deck_tshare()
    reference, tmax = measure(tmp_path / "reference", f"tshare {share:g}")
    halved, tmax_halved = measure(tmp_path / "halved", f"tshare {share / 2:g}", tshare=share / 2)

    # check the step was halved, because a share the deck ignores would compare a run with itself
    assert compare.within(tmax / 2, tmax_halved, 0.01), f"tmax {tmax} us, then {tmax_halved} us"
    settle("halved tmax", reference, halved, 0.02)


def option_step(tmp_path, name, factor, limit):
    """Td with a configured option and with it scaled, which must agree within the limit."""
    configured = float(spice.options()[name])
    scaled = f"{configured * factor:g}"
    reference, _ = measure(tmp_path / "reference", f"{name} {configured:g}")
    other, _ = measure(tmp_path / "scaled", f"{name} {scaled}", **{name: scaled})
    assert float(deck_options(tmp_path / "scaled")[name]) == pytest.approx(configured * factor)
    settle(f"{name} x {factor:g}", reference, other, limit)


def test_gmin(tmp_path):
    option_step(tmp_path, "gmin", 0.1, 0.02)


def test_tolerance(tmp_path):
    option_step(tmp_path, "abstol", 0.5, 0.01)


def test_reltol(tmp_path):
    option_step(tmp_path, "reltol", 0.5, 0.01)


def test_reltol_on_the_ring_period(tmp_path):
    # the ring's period at tt and 0.5 VDD, with reltol as configured and halved
    configured = float(spice.options()["reltol"])
    reference = vco.run_condition("mc", "tt", tmp_path / "reference")[0]["period_ms"]
    halved = vco.run_condition("mc", "tt", tmp_path / "halved", reltol=f"{configured / 2:g}")[0]["period_ms"]
    assert f"reltol={configured / 2:g}" in (tmp_path / "halved" / "header.spice").read_text()
    settle(f"reltol {configured:g} halved", reference, halved, 0.01, figure="period")
