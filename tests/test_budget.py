# Current budget of the delay element

import math

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import budget
from abbmatchcells.blocks import delay_stage

SIZES = delay_stage.load()


def fake_found(vdd=1.8, currents=None, nodes=None):
    """Figures of a run as collect reads them: every unit at 1 pA unless named."""
    currents = currents or {}
    nodes = nodes or {}
    found = {}
    for state, roles in budget.state_roles().items():
        for role in roles:
            for unit in range(1, len(budget.devices(SIZES, role)) + 1):
                key = f"{state}.i_{role}_{unit}"
                found[key] = currents.get(key, currents.get(f"{state}.i_{role}", 1e-12))
        for node in budget.NODES:
            side = budget.N2_SIDE.get(state)
            level = vdd * (0.95 if side == "high" else 0.1)
            found[f"{state}.v_{node}"] = nodes.get(f"{state}.v_{node}", level)
    return found


def log_text(found):
    return "\n".join(f"{key} = {value:.6g}" for key, value in found.items())


# judging a row

@pytest.mark.parametrize("starving, faced, wins", [
    (3.003e-12, 1e-12, True),
    (2.997e-12, 1e-12, False),
    (3.0, 1.0, True),
    (1.5e-12, 0.4999e-12, True),
    (1.5e-12, 0.5001e-12, False),
])
def test_margin(starving, faced, wins):
    print(f"{starving:g} against {faced:g}: ratio {budget.ratio(starving, faced):.4f}")
    assert budget.overcomes(starving, faced) is wins


def test_unequal_values_both_orders():
    assert budget.overcomes(4e-12, 1e-12)
    assert not budget.overcomes(1e-12, 4e-12)
    assert budget.ratio(4e-12, 1e-12) == pytest.approx(4)
    assert budget.ratio(1e-12, 4e-12) == pytest.approx(0.25)


def test_other_margin():
    assert budget.overcomes(10.1, 1, margin=10)
    assert not budget.overcomes(9.9, 1, margin=10)


@pytest.mark.parametrize("value", [0, 0.0, -1e-12, math.nan, math.inf, -math.inf, None, "1e-12", True])
def test_garbled_currents(value):
    with pytest.raises(ValueError, match="finite positive current"):
        budget.overcomes(value, 1e-12)
    with pytest.raises(ValueError, match="finite positive current"):
        budget.overcomes(1e-12, value)


@pytest.mark.parametrize("margin", [0, -3, math.nan, None, "3"])
def test_garbled_margin(margin):
    with pytest.raises(ValueError, match="finite positive current"):
        budget.overcomes(3e-12, 1e-12, margin)


# worst state of a row

@pytest.mark.parametrize("starving, faced", [
    ([1.8, 1.5, 1.2], [1.0, 2.0, 3.0]),
    ([1.2, 1.5, 1.8], [3.0, 2.0, 1.0]),
    ([1.5, 1.2, 1.8], [2.0, 3.0, 1.0]),
])
def test_worst_state(starving, faced):
    assert budget.worst(starving, faced) == (1.2, 3.0)


def test_worst_of_nothing():
    with pytest.raises(ValueError, match="at least one state"):
        budget.worst([], [1.0])
    with pytest.raises(ValueError, match="at least one state"):
        budget.worst([1.0], [])


# device paths and the deck

def test_device_paths():
    assert budget.devices(SIZES, "sink") == ["@m.xdut.xsink_1.msky130_fd_pr__nfet_01v8[id]"]
    assert budget.devices(SIZES, "trip_n")[0] == "@m.xdut.xtrip_n_1_1.msky130_fd_pr__nfet_01v8[id]"
    assert budget.devices(SIZES, "diode_p") == ["@m.xbias.xdiode_p_1.msky130_fd_pr__pfet_01v8[id]"]
    assert len(budget.devices(SIZES, "reset_p_limit")) == SIZES["stage"]["reset_p_limit"]["units"]


def test_unknown_role():
    with pytest.raises(ValueError, match="no role nokit"):
        budget.devices(SIZES, "nokit")


def test_deck_prints_every_unit():
    text = budget.deck(SIZES, "tt")
    print(text.splitlines()[0])
    assert text.startswith("delay element budget, tt\n")
    assert "* figures" not in text
    for state, roles in budget.state_roles().items():
        for role in roles:
            for unit in range(1, len(budget.devices(SIZES, role)) + 1):
                assert f"echo {state}.i_{role}_{unit} = $&" in text
        for node in budget.NODES:
            assert f"echo {state}.v_{node} = $&" in text
    vectors = [line.split()[1] for line in text.splitlines() if line.startswith("let budget_")]
    assert len(vectors) == len(set(vectors))


@pytest.mark.parametrize("replacement", ["", "* figures trip\n* figures trip\n"],
                         ids=["lost", "repeated"])
def test_deck_with_a_lost_or_repeated_state(tmp_path, monkeypatch, replacement):
    body = budget.DECK.read_text().replace("* figures trip\n", replacement)
    path = tmp_path / "budget.sp"
    path.write_text(body)
    monkeypatch.setattr(budget, "DECK", path)
    with pytest.raises(ValueError, match="do not match the states"):
        budget.deck(SIZES, "tt")


# reading a run

def test_collect_sums_units():
    units = SIZES["stage"]["reset_p_limit"]["units"]
    currents = {"reset.i_sink": 2e-12, "reset.i_thyristor_n": 0.5e-12,
                "reset.i_reset_p_limit_1": 3e-12}
    found = spice.figures(log_text(fake_found(currents=currents)))
    result = budget.collect(found, SIZES, "tt")
    starving, faced = result["rows"]["reset_p_limit"]
    print(f"reset_p_limit {starving:g} against {faced:g}")
    assert starving == pytest.approx(3e-12 + (units - 1) * 1e-12, rel=1e-9, abs=0)
    assert faced == pytest.approx(2.5e-12, rel=1e-9, abs=0)


def test_collect_picks_the_worst_sink_state():
    currents = {"sink_high.i_sink": 3e-12, "sink_upper.i_sink": 2e-12, "sink_lower.i_sink": 2.5e-12,
                "sink_high.i_reset_p": 1e-16, "sink_upper.i_reset_p": 3e-16, "sink_lower.i_reset_p": 2e-16}
    result = budget.collect(fake_found(currents=currents), SIZES, "tt")
    assert result["rows"]["sink"] == (2e-12, 3e-16)


def test_bias_currents():
    currents = {"sink_high.i_diode_n": 0.9e-12, "sink_high.i_diode_p": 1.6e-12}
    result = budget.collect(fake_found(currents=currents), SIZES, "tt")
    assert result["bias"] == {"leak reference": 0.9e-12, "VBP branch": 1.6e-12}


def test_missing_figure():
    found = fake_found()
    del found["output_high.i_output_n_1"]
    with pytest.raises(spice.SimulationError, match="no output_high.i_output_n_1"):
        budget.collect(found, SIZES, "tt")


def test_garbled_figure():
    text = log_text(fake_found()).replace("trip.i_thyristor_p_1 = 1e-12", "trip.i_thyristor_p_1 =")
    with pytest.raises(spice.SimulationError, match="no trip.i_thyristor_p_1"):
        budget.collect(spice.figures(text), SIZES, "tt")


def test_missing_node():
    found = fake_found()
    del found["sink_upper.v_vbp"]
    with pytest.raises(spice.SimulationError, match="no sink_upper.v_vbp"):
        budget.collect(found, SIZES, "tt")


@pytest.mark.parametrize("state, level", [("reset", 0.89), ("output_low", 0.5), ("output_high", 0.91)])
def test_wrong_state(state, level):
    found = fake_found(nodes={f"{state}.v_n2": level})
    with pytest.raises(spice.SimulationError, match=f"N2 is at {level:.3f} V in {state}"):
        budget.collect(found, SIZES, "tt")


@pytest.mark.parametrize("state, level", [("reset", 0.91), ("output_low", 1.7), ("output_high", 0.89)])
def test_right_state_just_past_half(state, level):
    budget.collect(fake_found(nodes={f"{state}.v_n2": level}), SIZES, "tt")


# report and exit status

def synthetic(ratios):
    rows = {row.starving: (ratios.get(row.starving, 10) * 1e-12, 1e-12) for row in budget.ROWS}
    bias = {name: 1e-12 for name in budget.BIAS}
    return {"rows": rows, "bias": bias, "nodes": {}}


def test_report_and_shortfalls():
    results = {"tt": synthetic({}), "ss": synthetic({"output_p_limit": 2.9}),
               "tt_0v9": spice.SimulationError("N2 is at 0.100 V in reset, not high")}
    text = budget.report(results)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| Starving device | Faces | tt | ss | tt_0v9 |"
    assert len(lines) == 2 + len(budget.ROWS) + len(budget.BIAS)
    assert "| output_p_limit | output_n, N2 at race level | 10 | 2.9 (under) | failed |" in lines
    messages = budget.shortfalls(results)
    print("\n".join(messages))
    assert len(messages) == 2
    assert messages[0].startswith("output_p_limit at ss is under the margin of 3: ratio 2.9")
    assert messages[1].startswith("tt_0v9 failed")


def test_shortfall_of_a_negative_current():
    results = {"tt": synthetic({})}
    results["tt"]["rows"]["sink"] = (1e-12, -1e-16)
    messages = budget.shortfalls(results)
    assert len(messages) == 1 and messages[0].startswith("sink at tt is under the margin")
    assert "| sink | reset_p off | invalid |" in budget.report(results)


@pytest.mark.parametrize("ratios, status", [({}, 0), ({"sink": 2.99}, 1), ({"trip_n": 3.0}, 0)])
def test_exit_status(monkeypatch, capsys, ratios, status):
    monkeypatch.setattr(budget, "run", lambda *args, **kwargs: {"tt": synthetic(ratios)})
    assert budget.main(["tt"]) == status
    captured = capsys.readouterr()
    if status:
        assert "budget: sink at tt is under the margin" in captured.err


def test_exit_status_of_a_failed_run(monkeypatch, capsys):
    monkeypatch.setattr(budget, "run", lambda *args, **kwargs: {
        "tt": synthetic({}), "ff": spice.SimulationError("ngspice is not on PATH")})
    assert budget.main(["tt", "ff"]) == 1
    assert "budget: ff failed: ngspice is not on PATH" in capsys.readouterr().err


def test_bad_sizes_file(tmp_path, capsys):
    path = tmp_path / "vco.toml"
    path.write_text("[bias]\n")
    assert budget.main(["tt", "--sizes", str(path)]) == 2
    assert "budget: sizes" in capsys.readouterr().err


# one run at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget")
    results = budget.run(conditions=["tt"], folder=folder)
    result = results["tt"]
    if isinstance(result, Exception):
        raise result
    for name, (starving, faced) in result["rows"].items():
        print(f"tt {name}: {starving * 1e12:.4g} pA against {faced * 1e12:.4g} pA")
    return result


@pytest.mark.parametrize("name", [row.starving for row in budget.ROWS])
def test_typical_row(typical, name):
    starving, faced = typical["rows"][name]
    print(f"{name}: ratio {budget.ratio(starving, faced):.3g}")
    assert budget.overcomes(starving, faced)


def test_typical_sink_against_the_bias_diode(typical):
    # sink and diode_n are both on VBN, so the sink should carry the diode's current scaled by W/L and units
    sink = SIZES["stage"]["sink"]
    diode = SIZES["bias"]["diode_n"]
    scale = (sink["w"] / sink["l"] * sink["units"]) / (diode["w"] / diode["l"] * diode["units"])
    expected = typical["bias"]["leak reference"] * scale
    measured = typical["rows"]["sink"][0]
    print(f"sink {measured * 1e12:.4g} pA at N1 = VDD / 3, diode_n {expected * 1e12:.4g} pA "
          f"times {scale:g}: {measured / expected:.3f}")

    # compare at the lowest N1, because the diode's drain sits at VBN and DIBL lifts the sink at VDD
    assert scale == pytest.approx(1)
    assert 0.75 < measured / expected < 1.5
