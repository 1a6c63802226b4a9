# CPU cost of the benches

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import cost, vco


def write(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.cpu").write_text(f"{seconds}\n")


def spec_tree(root, benches=("sweep", "mc")):
    for bench in benches:
        write(root / bench / "tt", 10.0)
        write(root / bench / "ff", 30.0)
    # a startup-like run: sweeps and starts in folders of their own
    write(root / "mc" / "tt" / "fixed_points" / "coarse_up", 2.5)
    return root


# runs of a signoff spec folder

def test_spec_runs_sum_every_ngspice_run(tmp_path):
    runs = cost.spec_runs(spec_tree(tmp_path), benches=("sweep", "mc"))
    print(runs)
    assert runs == {"sweep": {"ff": 30.0, "tt": 10.0}, "mc": {"ff": 30.0, "tt": 12.5}}


def test_spec_runs_missing_bench(tmp_path):
    with pytest.raises(cost.CostError, match="no runs of temp"):
        cost.spec_runs(spec_tree(tmp_path), benches=("sweep", "temp"))


def test_spec_runs_run_without_cpu(tmp_path):
    spec_tree(tmp_path)
    (tmp_path / "sweep" / "ss").mkdir()
    with pytest.raises(cost.CostError, match="ss: no CPU time"):
        cost.spec_runs(tmp_path, benches=("sweep",))


# time on cores

def test_minutes_worked_by_hand():
    # 1200 s of CPU on 8 cores is 150 s, 2.5 min; a 200 s run can't end sooner
    assert cost.minutes_on(1200.0, 8) == pytest.approx(2.5)
    assert cost.minutes_on(1200.0, 8, longest=200.0) == pytest.approx(200 / 60)
    assert cost.minutes_on(1200.0, 2, longest=200.0) == pytest.approx(10.0)


@pytest.mark.parametrize("cores", [0, -2, 1.5, True, "8"])
def test_minutes_refuse_cores(cores):
    with pytest.raises(cost.CostError, match="cores"):
        cost.minutes_on(100.0, cores)


@pytest.mark.parametrize("seconds", [float("nan"), -1.0, float("inf")])
def test_minutes_refuse_cpu(seconds):
    with pytest.raises(cost.CostError, match="finite"):
        cost.minutes_on(seconds, 8)


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_table_takes_the_longest_run_in_either_order(order):
    values = {"tt": 10.0, "ff": 30.0}
    text = cost.table({"sweep": {name: values[name] for name in order}})
    print(text)
    assert "| sweep | 2 | 0.7 | 20.0 | 30.0 |" in text


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert cost.main(["--spec", str(tmp_path / "none")]) == 1
    assert "no runs of sweep" in capsys.readouterr().err


# runs that signoff makes

LIMITS = """
[[spec]]
name = "linearity"
figure = "sweep.r2"
cell = "vco"

[[spec]]
name = "spread"
figure = "mc.freq_hz"
samples = 3
cell = "vco"

[[spec]]
name = "ratio"
figure = "mirror.error_1x_pct"
cell = "mirror_bank"
"""

CONFIG = """include = "{limits}"

[[spec]]
name = "low_linearity"
figure = "sweep.r2"
at = {{vdd = 0.9}}
cell = "vco"

[[spec]]
name = "curve"
figure = "supply.freq_hz"
cell = "vco"
corners = ["tt", "sf"]
reason = "short form"
"""


def test_bench_conditions(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=limits))
    jobs = cost.bench_conditions(config, samples=3)
    print(jobs)
    sweeps = sorted(condition for bench, condition, _ in jobs if bench == "sweep")
    assert sweeps == sorted(["tt", "ff", "ss", "fs", "sf", "tt_0v9", "ff_0v9", "ss_0v9", "fs_0v9", "sf_0v9"])
    assert [job for job in jobs if job[0] == "mc"] == [("mc", "tt", 1), ("mc", "tt", 2), ("mc", "tt", 3)]
    assert sorted(condition for bench, condition, _ in jobs if bench == "supply") == ["sf", "tt"]
    assert not [job for job in jobs if job[0] == "mirror"]


def test_committed_configuration_runs():
    jobs = cost.bench_conditions(samples=40)
    counts = {}
    for bench, condition, _ in jobs:
        label = f"{bench} 0.9 V" if condition.endswith("_0v9") else bench
        counts[label] = counts.get(label, 0) + 1
    print(counts)
    assert counts == {"sweep": 5, "sweep 0.9 V": 5, "mc": 40, "startup": 5, "supply": 3, "temp": 5,
                      "phases": 3, "phases 0.9 V": 3}


def test_bench_conditions_missing_or_garbled_config(tmp_path):
    with pytest.raises(cost.CostError, match="can't read"):
        cost.bench_conditions(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\nname = ")
    with pytest.raises(cost.CostError, match="can't read"):
        cost.bench_conditions(tmp_path / "bad.toml")


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_measured_table_least_and_greatest_in_either_order(order):
    values = {"tt": 12.0, "ss": 30.0}
    found = {("sweep", name, None): values[name] for name in order}
    found[("sweep", "tt_0v9", None)] = 8.0
    text = cost.measured_table(found)
    print(text)
    assert "| sweep | 2 | 21.0 | 12.0 to 30.0 |" in text
    assert "| sweep at 0.9 V | 1 | 8.0 | 8.0 to 8.0 |" in text


# levers

def test_lever_table_changes_worked_by_hand():
    # each lever against the row before it, the halving tests against the committed settings
    periods = [300.0, 303.0, 303.0, 300.0, 306.0, 312.12, 299.88, 306.0]
    found = {label: (period, 10.0 - index) for index, ((label, *_), period)
             in enumerate(zip(cost.LEVERS, periods))}
    text = cost.lever_table(found)
    print(text)
    lines = text.splitlines()[2:]
    changes = [line.split("|")[3].strip() for line in lines]
    assert changes == ["", "+1.000", "+0.000", "-0.990", "+2.000", "+2.000", "-2.000", "+0.000"]


def test_committed_lever_takes_the_benches_own_solver(tmp_path):
    # the rows before it forced KLU, which must be what spice.solver picks for the deck
    label, matrix, *settings = cost.LEVERS[cost.COMMITTED]
    assert matrix is None and "as committed" in label
    deck, _ = cost.lever_deck(vco.SCHEMATIC, "ff", tmp_path, *settings)
    chosen = spice.solver(deck, tmp_path)
    forced = {row[1] for row in cost.LEVERS[1:cost.COMMITTED]}
    print(f"spice.solver picks {chosen}; the levers before the committed row force {forced}")
    assert forced == {chosen} == {"klu"}
