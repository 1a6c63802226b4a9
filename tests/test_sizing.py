# Sizing loop: the score, the search space, the model bins and the sizes file

import math
import tomllib

import pytest

from abbmatchcells.blocks import delay_stage, vco
from abbmatchcells.sizing import bins, score, space, steps, study
from conftest import CASES

BEFORE = CASES / "vco_sizes_before_sizing.toml"
BOUND = {"r2": 0.98, "gain": 15, "current": 5, "spread": 0.25, "area": 3000}


@pytest.fixture(scope="module")
def base():
    return vco.load(BEFORE)


@pytest.fixture(scope="module")
def table():
    return bins.read()


def test_limits_come_from_the_specification():
    assert score.limits() == BOUND


# figure: (just inside, just past)
EDGES = {
    ("r2", "ff"): (0.98501, 0.98499),
    ("gain", "ss"): (15.01, 14.99),
    ("current", "sf"): (4.99, 5.01),
    ("spread",): (0.2499, 0.2501),
    ("budget",): (3.01, 2.99),
    ("area",): (2999.0, 3001.0),
}


@pytest.mark.parametrize("key", list(EDGES), ids=lambda key: "_".join(key))
def test_margin_changes_sign_at_the_limit(key):
    inside, past = EDGES[key]
    assert score.margins({key: inside}, BOUND)[key] > 0
    assert score.margins({key: past}, BOUND)[key] < 0


def test_margins_worked_by_hand():
    found = score.margins({("r2", "tt"): 0.9925, ("gain", "tt"): 30, ("current", "tt"): 1,
                           ("spread",): 0.1, ("budget",): 4.5, ("area",): 2400}, BOUND)
    # R2 halfway from the target to 1, the gain twice its limit, a fifth of the current,
    # the spread at 0.4 of its limit, a ratio of 1.5 times 3, and 0.8 of the area
    assert found == pytest.approx({("r2", "tt"): 0.5, ("gain", "tt"): 1.0, ("current", "tt"): 0.8,
                                   ("spread",): 0.6, ("budget",): 0.5, ("area",): 0.2})


@pytest.mark.parametrize("order", ["r2_first", "gain_first"])
def test_least_picks_the_smallest_margin_in_either_order(order):
    figures = {("r2", "ff"): 0.9835, ("gain", "ff"): 16.0}
    keys = list(figures) if order == "r2_first" else list(reversed(list(figures)))
    value, key = score.least(figures, keys, BOUND)
    assert key == ("r2", "ff")
    assert value == pytest.approx(-0.1)


@pytest.mark.parametrize("order", ["tt_first", "ff_first"])
def test_least_picks_the_worst_corner_in_either_order(order):
    figures = {("r2", "tt"): 0.99, ("r2", "ff"): 0.986}
    keys = list(figures) if order == "tt_first" else list(reversed(list(figures)))
    assert score.least(figures, keys, BOUND)[1] == ("r2", "ff")


def test_a_failed_corner_fails_the_trial():
    figures = {("r2", "tt"): 0.99, ("r2", "ff"): score.FailedCorner("ring sweep at ff: not settled")}
    with pytest.raises(score.FailedCorner, match="not settled"):
        score.least(figures, list(figures), BOUND)


def test_a_missing_figure_fails():
    figures = {("r2", "tt"): 0.99, ("gain", "tt"): 40}
    with pytest.raises(score.ScoreError, match="no figure for current tt"):
        score.least(figures, score.required(["tt"], full=False), BOUND)


@pytest.mark.parametrize("value", [math.nan, "0.99", None, True])
def test_a_garbled_figure_fails(value):
    with pytest.raises(score.ScoreError, match="no number"):
        score.margins({("r2", "tt"): value}, BOUND)


def test_an_unknown_figure_fails():
    with pytest.raises(score.ScoreError, match="no row"):
        score.margins({("speed", "tt"): 1.0}, BOUND)


def test_block_area_worked_by_hand():
    # a 532.40 um2 stage, two more that add 510.67 um2 each and a 363.50 um2 end cell make
    # a 1917.24 um2 core, whose square has a side of 43.786 um, and its rings take 2.5 um
    # of 4 sides: 437.86 um2
    assert score.block_area(532.40, 510.67, 363.50) == pytest.approx(2355.10, abs=0.01)


@pytest.mark.parametrize("areas", [(math.nan, 510.67, 363.50), (532.40, None, 363.50), (532.40, 510.67, "363.5")])
def test_block_area_refuses_a_garbled_area(areas):
    with pytest.raises(score.ScoreError):
        score.block_area(*areas)


# Model bins

def test_unit_sizes_lie_in_one_bin(table):
    for device in bins.MODELS:
        assert isinstance(bins.bin_of(table, device, 0.42, 2), int)


def test_a_size_on_a_bin_edge_takes_the_upper_bin(table):
    device = delay_stage.MODELS["nfet"]
    lower = bins.bin_of(table, device, 0.42, 1.995)
    upper = bins.bin_of(table, device, 0.42, 2)
    assert lower != upper
    lmin, lmax, _, _ = table[bins.MODELS[device]][upper]
    assert (lmin, lmax) == pytest.approx((2.0, 4.0))


def test_a_size_off_the_bins_fails(table):
    with pytest.raises(bins.BinError, match="no bins"):
        bins.bin_of(table, delay_stage.MODELS["nfet"], 0.42, 0.1)


def test_an_unknown_device_fails(table):
    with pytest.raises(bins.BinError, match="nokit"):
        bins.bin_of(table, "sky130_fd_pr__nokit_01v8", 0.42, 1)


def test_a_missing_models_file_fails(tmp_path):
    with pytest.raises(bins.BinError, match="can't read"):
        bins.read(tmp_path / "models_fet.spice")


def test_a_bin_without_its_width_limit_fails(tmp_path):
    path = tmp_path / "models_fet.spice"
    path.write_text(".model nshort_model.1 nmos\n+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6\n"
                    "+ version = 4.5\n.model pshort_model.1 pmos\n+ lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 2E-6\n")
    with pytest.raises(bins.BinError, match="nshort_model.1"):
        bins.read(path)


def test_screen_leaves_out_the_size_that_the_ss_models_refuse(tmp_path):
    pfet = delay_stage.MODELS["pfet"]
    kept, refused = bins.screen([(pfet, 0.42, 2), (pfet, 1, 8)], tmp_path, corners=("ss",))
    assert kept == [(pfet, 0.42, 2)]
    assert "Pclm" in refused[(pfet, 1, 8)]


# Search space

def test_the_base_sizes_round_trip(base):
    assert space.sizes_from(space.params_of(base), base) == base


def test_choices_hold_the_base_and_lie_on_bin_edges(base, table):
    choices = space.choices(table, base)
    params = space.params_of(base)
    for name, value in params.items():
        assert value in choices[name], name
    for name, (device, _, _) in space.SIZED.items():
        for axis, index in (("w", 2), ("l", 0)):
            edges = {round(entry[index], 4) for entry in table[bins.MODELS[device]]}
            held = params[f"{name}_{axis}"]
            assert set(choices[f"{name}_{axis}"]) - {held} <= edges, name


def test_copies_of_the_diodes_keep_their_size(base):
    params = dict(space.params_of(base), unit_n_w=0.55, unit_n_l=1.0, unit_p_l=4.0)
    sizes = space.sizes_from(params, base)
    for section, role in (("bias", "diode_n"), ("bias", "mirror_n"), ("stage", "sink"), ("stage", "trip_shift"),
                          ("stage", "thyristor_n_limit"), ("stage", "output_n_limit"), ("buffer", "output_n_limit")):
        assert (sizes[section][role]["w"], sizes[section][role]["l"]) == (0.55, 1.0), role
    for section, role in (("bias", "diode_p"), ("stage", "reset_p_limit"), ("buffer", "output_p_limit")):
        assert sizes[section][role]["l"] == 4.0, role


def test_a_missing_parameter_fails(base):
    params = space.params_of(base)
    del params["c1_units"]
    with pytest.raises(ValueError, match="c1_units"):
        space.sizes_from(params, base)


def test_a_refused_size_fails_the_sizes(base, table):
    pfet = delay_stage.MODELS["pfet"]
    sizes = space.sizes_from(dict(space.params_of(base), c1_w=1.0, c1_l=8.0), base)
    with pytest.raises(bins.BinError, match="refused"):
        space.on_bins(table, sizes, {(pfet, 1.0, 8.0): "ss: Pclm"})


# Drawn trial and sizes file

def test_drawn_areas_match_the_floor_report(base, tmp_path):
    found = steps.drawn(base, tmp_path, extract=False)
    stage = delay_stage.stage_floor(base)
    end = vco.end_floor(base)
    um2 = 1e-6
    print(f"sizes before the loop: {found}")
    assert found["stage_um2"] == pytest.approx(stage.drawing.cell.bbox().area() * um2, abs=1e-6)
    assert found["added_um2"] == pytest.approx(stage.added_area() * um2, abs=1e-6)
    assert found["end_um2"] == pytest.approx(end.drawing.cell.bbox().area() * um2, abs=1e-6)
    assert found["stage_um2"] == pytest.approx(784.7999, abs=1e-3)
    assert found["block_um2"] == pytest.approx(
        score.block_area(found["stage_um2"], found["added_um2"], found["end_um2"]), abs=1e-9)


def test_sizes_file_round_trips(base, tmp_path):
    class Chosen:
        number, value, user_attrs = 7, 0.0123, {"ring_least": "r2 ff"}

    path = tmp_path / "vco.toml"
    path.write_text(study.sizes_text(base, "vco", 1, 48, Chosen()))
    assert path.read_text().startswith("# Generated by make sizing")
    assert "seed 1" in path.read_text() and "48 trials" in path.read_text()
    assert vco.load(path) == base
    assert tomllib.loads(path.read_text())["capacitor"]["c1"]["plate"] == "VCON"


@pytest.mark.parametrize("total, jobs, expected", [(48, 4, [12, 12, 12, 12]), (5, 2, [3, 2]), (3, 1, [3])])
def test_shares_add_up(total, jobs, expected):
    assert study.shares(total, jobs) == expected


@pytest.mark.parametrize("total, jobs", [(1, 2), (4, 0)])
def test_shares_refuse_too_few_trials(total, jobs):
    with pytest.raises(ValueError):
        study.shares(total, jobs)


# Wiring stand-ins of the loop's benches

def test_wiring_adds_one_capacitor_to_vss_on_each_net(base):
    text = delay_stage.stage(base, {"N1": 9.85e-15, "N2": 13.7e-15}).text()
    lines = [line for line in text.splitlines() if line.startswith("C")]
    assert lines == ["Cwire_n1 N1 VSS 9.85e-15", "Cwire_n2 N2 VSS 1.37e-14"]
    assert not [line for line in delay_stage.stage(base).text().splitlines() if line.startswith("C")]


@pytest.mark.parametrize("wiring", [{"IN": 1e-15}, {"N1": 0.0}, {"N1": math.nan}, {"N1": 1e-6}])
def test_wiring_refuses_a_bad_net_or_value(base, wiring):
    with pytest.raises(ValueError):
        delay_stage.stage(base, wiring)


# Study report

def _made(optuna, value, ring=None, **attrs):
    distribution = optuna.distributions.CategoricalDistribution([1, 2])
    return optuna.trial.create_trial(params={"c1_units": 1}, distributions={"c1_units": distribution}, value=value,
                                     user_attrs=dict(attrs, **({"ring": ring} if ring else {})))


def test_report_picks_the_best_finished_trial_over_a_failed_one():
    optuna = study._optuna()
    made = optuna.create_study(direction="maximize")
    made.add_trial(_made(optuna, -1.1351, {"r2 ff": 0.96797, "area": 3331.2}, base=True, ring_least="r2 ff"))
    made.add_trial(_made(optuna, -0.5, {"r2 ff": 0.9775, "area": 3100.0}, ring_least="r2 ff"))
    made.add_trial(_made(optuna, study.FAILED, failed="budget at tt_0v9"))
    # a trial pruned or scored at an earlier step has no ring figures and is not chosen
    made.add_trial(_made(optuna, 0.4))
    text = study.report(made, optuna, BOUND)
    assert "1 failed" in text and "4 complete" not in text
    assert "best, trial 1" in text and "base, trial 0" in text
    row = next(line for line in text.splitlines() if line.startswith("| r2 ff"))
    # 0.96797 is 0.01703 under the target, which leaves 0.015 to 1
    assert "-0.5000" in row and "-1.1353" in row
    assert study.finished(made, optuna) == [made.trials[0], made.trials[1]]


# The stage at the ends of the range
@pytest.mark.parametrize("end, pick", [("least", min), ("most", max)])
def test_range_ends_are_the_ends_of_the_choices(base, table, end, pick):
    found = space.params_of(space.extreme(base, end))
    choices = space.choices(table, base)
    print(f"{end}: {found}")
    assert found == {name: pick(values) for name, values in choices.items()}


def test_an_unknown_range_end_is_refused(base):
    with pytest.raises(ValueError, match="least or most"):
        space.extreme(base, "middle")
