# Sizing loop: an Optuna study over the delay devices and C1

import argparse
import concurrent.futures
import csv
import os
import pathlib
import socket
import subprocess
import sys
import time

from .. import spice
from ..blocks import delay_stage, vco
from . import bins, score, space, steps

FOLDER = spice.ROOT / "build" / "sizing"
STORAGE = f"sqlite:///{FOLDER / 'study.db'}"
STUDY = "vco"
SEED = 1
TRIALS = 48
# the score is taken at these steps, cheapest first; a study may stop at an earlier one
STEPS = ("area", "model", "stage", "corner", "ring")
# a trial whose score at a step falls under the median of the finished trials' is
# pruned, once this many trials have finished
STARTUP = 2
# random trials before the sampler models the finished ones
RANDOM = 8
FAILURES = (ValueError, OSError, spice.SimulationError)
# the score of a trial whose sizes can't be drawn, simulated or scored
FAILED = -100.0
# hand-picked trials after the starting sizes: the review's faster reset with C1
# doubled, and the same on units of half the length with C1 half as wide again
GUESSES = (
    {"reset_p_limit_units": 24, "c1_units": 2},
    {"reset_p_limit_units": 24, "unit_n_l": 1.0, "unit_p_l": 1.0, "c1_w": 3.0},
)


def _optuna():
    try:
        import optuna
    except ImportError as error:
        raise SystemExit("sizing: optuna is not installed; run make .venv/.test-deps") from error
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    return optuna


def key_name(key):
    return " ".join(map(str, key))


class Objective:
    """Scores one trial step by step, each step's runs in the trial's own folder."""

    def __init__(self, base, table, refused, choices, folder, workers, last="ring", corners=spice.CORNERS):
        self.base, self.table, self.refused, self.choices = base, table, refused, choices
        self.folder, self.workers, self.last, self.corners = pathlib.Path(folder), workers, last, corners
        self.bound = score.limits()
        self.worker = f"{socket.gethostname()}:{os.getpid()}"

    def _step(self, trial, figures, keys, step):
        value, key = score.least(figures, keys, self.bound)
        trial.set_user_attr(f"{STEPS[step]}_score", value)
        trial.set_user_attr(f"{STEPS[step]}_least", key_name(key))
        print(f"sizing: trial {trial.number}: {STEPS[step]} score {value:+.4f}, least {key_name(key)}",
              file=sys.stderr, flush=True)
        return value

    def _prune(self, trial, value, step):
        trial.report(value, step)
        if trial.should_prune():
            raise _optuna().TrialPruned(f"{STEPS[step]} score {value:+.4f} under the running median")

    def __call__(self, trial):
        trial.set_user_attr("worker", self.worker)
        params = {name: trial.suggest_categorical(name, values) for name, values in self.choices.items()}
        folder = self.folder / f"trial{trial.number}"
        try:
            return self._score(trial, params, folder)
        except FAILURES as error:
            # score a failed trial at the floor rather than drop it, so that the sampler
            # learns to keep away from sizes that abort a run or fail to settle
            trial.set_user_attr("failed", str(error)[:500])
            print(f"sizing: trial {trial.number} failed: {error}", file=sys.stderr, flush=True)
            return FAILED

    def _score(self, trial, params, folder):
        sizes = space.sizes_from(params, self.base)
        space.on_bins(self.table, sizes, self.refused)
        last = STEPS.index(self.last)

        # draw the trial's cells and extract its stage's wiring
        found = steps.drawn(sizes, folder / "layout", extract=last > 0)
        for name in ("stage_um2", "added_um2", "end_um2", "block_um2"):
            trial.set_user_attr(name, found[name])
        figures = {("area",): found["block_um2"]}
        value = self._step(trial, figures, [("area",)], 0)
        if last == 0:
            return value
        wiring = found["wiring"]
        trial.set_user_attr("wiring_ff", {net: value * 1e15 for net, value in wiring.items()})

        # score the hand model at every corner, and the current budget, a DC bench
        model = steps.model(sizes, wiring, folder / "model", self.corners, self.workers)
        model.update(steps.least_ratio(sizes, folder / "budget", self.workers))
        trial.set_user_attr("model", {key_name(key): value for key, value in model.items()})
        figures.update(model)
        keys = score.required(self.corners, full=False) + [("budget",), ("area",)]
        value = self._step(trial, figures, keys, 1)
        self._prune(trial, value, 1)
        if last == 1:
            return value

        # run the stage bench where the model leaves the least margin
        margins = score.margins({key: model[key] for key in score.required(self.corners, full=False)}, self.bound)
        corner = min(margins, key=lambda key: margins[key])[1]
        trial.set_user_attr("corner", corner)
        bench = steps.stage_bench(sizes, wiring, folder / "stage" / corner, corner, self.workers)
        trial.set_user_attr("stage", {key_name(key): value for key, value in bench.items()})
        figures.update(bench)
        value = self._step(trial, figures, keys, 2)
        self._prune(trial, value, 2)
        if last == 2:
            return value

        # run the settled ring at that corner first, in place of the stage bench's figures
        ring = steps.ring_sweep(sizes, wiring, folder / "ring", [corner], self.workers)
        figures.update(ring)
        value = self._step(trial, figures, keys, 3)
        self._prune(trial, value, 3)
        if last == 3:
            return value

        # run the other corners and the mismatch seeds side by side, so that one part's
        # last runs overlap the other's
        others = [name for name in self.corners if name != corner]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            parts = [pool.submit(steps.ring_sweep, sizes, wiring, folder / "ring", others, self.workers),
                     pool.submit(steps.spread, sizes, wiring, folder / "mismatch", self.workers)]
            for part in parts:
                ring.update(part.result())
        final = dict(ring)
        final[("budget",)] = model[("budget",)]
        final[("area",)] = found["block_um2"]
        trial.set_user_attr("ring", {key_name(key): value for key, value in final.items()})
        return self._step(trial, final, score.required(self.corners), 4)


def screen(base, folder, workers):
    """The bins, the choices and the sizes that the models refuse at any corner."""
    table = bins.read()
    choices = space.choices(table, base)
    kept, refused = bins.screen(space.devices(choices), folder / "screen", workers=workers)
    for size, reason in refused.items():
        print(f"sizing: {size[0]} {size[1]:g}/{size[2]:g} um left out: {reason}", file=sys.stderr, flush=True)
    return table, choices, refused


def storage(optuna, url):
    """The study storage at a database URL; a URL that can't be opened fails plainly."""
    if url.startswith("sqlite:///"):
        pathlib.Path(url[len("sqlite:///"):]).parent.mkdir(parents=True, exist_ok=True)
    try:
        return optuna.storages.RDBStorage(url)
    except Exception as error:  # SQLAlchemy raises its own kinds for a bad URL or server
        raise ValueError(f"can't open the study storage {url}: {error}") from error


def create(optuna, storage, name, seed, base):
    """The study, with the base sizes enqueued as its first trial when it is new."""
    study = optuna.create_study(study_name=name, storage=storage, direction="maximize", load_if_exists=True,
                                sampler=sampler(optuna, seed), pruner=pruner(optuna))
    if not study.trials:
        study.enqueue_trial(space.params_of(base), user_attrs={"base": True})
        for guess in GUESSES:
            study.enqueue_trial(dict(space.params_of(base), **guess), user_attrs={"guess": True})
        study.set_user_attr("seed", seed)
    return study


def sampler(optuna, seed):
    return optuna.samplers.TPESampler(seed=seed, n_startup_trials=RANDOM)


def pruner(optuna):
    return optuna.pruners.MedianPruner(n_startup_trials=STARTUP, n_warmup_steps=0)


def work(options, index):
    """Run this worker's share of the trials against the study."""
    optuna = _optuna()
    base = vco.load(options.sizes)
    folder = pathlib.Path(options.folder)
    if options.steps == STEPS[0]:
        # the area alone runs no simulation, so the models need no screen
        table = bins.read()
        choices, refused = space.choices(table, base), {}
    else:
        table, choices, refused = screen(base, folder / f"worker{index}", options.workers)
    study = optuna.load_study(study_name=options.study, storage=options.storage,
                              sampler=sampler(optuna, options.seed + index), pruner=pruner(optuna))
    objective = Objective(base, table, refused, choices, folder, options.workers, options.steps)
    study.optimize(objective, n_trials=options.trials)


def shares(total, jobs):
    """Trials for each of jobs workers, adding up to total."""
    if jobs < 1 or total < jobs:
        raise ValueError(f"{total} trials can't be shared by {jobs} workers")
    return [total // jobs + (k < total % jobs) for k in range(jobs)]


def run(options):
    """Create the study and run its workers, each a process of its own sharing the cores."""
    optuna = _optuna()
    try:
        old = optuna.load_study(study_name=options.study, storage=options.storage)
    except KeyError:
        old = None
    if old is not None and old.trials:
        raise ValueError(f"the study {options.study} already holds {len(old.trials)} trials in {options.url}; "
                         "give another --study, or join it with --worker")
    create(optuna, options.storage, options.study, options.seed, vco.load(options.sizes))
    if options.jobs == 1:
        work(options, 0)
        return
    cores = len(os.sched_getaffinity(0))
    processes = []
    for index, count in enumerate(shares(options.trials, options.jobs)):
        command = [sys.executable, "-m", "abbmatchcells.sizing", "--worker", str(index), "--trials", str(count),
                   "--storage", options.url, "--study", options.study, "--seed", str(options.seed),
                   "--sizes", options.sizes, "--folder", options.folder, "--steps", options.steps,
                   "--workers", str(options.workers or max(1, cores // options.jobs))]
        processes.append(subprocess.Popen(command, cwd=spice.ROOT))
    codes = [process.wait() for process in processes]
    if any(codes):
        raise RuntimeError(f"sizing: a worker exited with {codes}")


# Sizes file and report

SECTIONS = ("bias", "stage", "capacitor", "buffer")


def _entry(entry):
    words = [f"w = {entry['w']:g}", f"l = {entry['l']:g}", f"units = {entry['units']}"]
    if entry.get("stack", 1) > 1:
        words.append(f"stack = {entry['stack']}")
    if "plate" in entry:
        words.append(f'plate = "{entry["plate"]}"')
    return "{" + ", ".join(words) + "}"


def sizes_text(sizes, study, seed, trials, chosen):
    """The sizes file of a chosen trial, with the study that chose it in its comments."""
    lines = ["# Generated by make sizing (python -m abbmatchcells.sizing --write); do not edit.",
             f"# VCO sizes in um, from trial {chosen.number} of the study {study}: TPE sampler seed {seed},",
             f"# {trials} trials, score {chosen.value:+.4f} (the least normalised margin, at "
             f"{chosen.user_attrs.get('ring_least', 'unknown')}).",
             "# Every entry is a single-finger device repeated units times; a stack puts",
             "# stack devices in series under one gate."]
    for section in SECTIONS:
        lines += ["", f"[{section}]"]
        lines += [f"{role} = {_entry(entry)}" for role, entry in sizes[section].items()]
    return "\n".join(lines) + "\n"


def finished(study, optuna):
    """Trials that ran every step: complete, and not scored as failed."""
    return [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE and "failed" not in t.user_attrs
            and "ring" in t.user_attrs]


def best_trial(done):
    """The finished trial with the highest score."""
    return max(done, key=lambda item: item.value)


def report(study, optuna, bound=None):
    """Each scored key's margin for the best trial beside the base trial's, and the
    count of trials in each state."""
    bound = bound or score.limits()
    done = finished(study, optuna)
    states = {}
    for item in study.trials:
        name = "failed" if "failed" in item.user_attrs else item.state.name.lower()
        states[name] = states.get(name, 0) + 1
    lines = [f"study {study.study_name}: " + ", ".join(f"{count} {name}" for name, count in sorted(states.items()))]
    if not done:
        return "\n".join(lines + ["no trial finished"])
    best = best_trial(done)
    base = [item for item in done if item.user_attrs.get("base")]
    columns = [("best, trial %d" % best.number, best)] + [("base, trial %d" % item.number, item) for item in base]
    lines += ["", "| Figure | " + " | ".join(f"{name} value | {name} margin" for name, _ in columns) + " |",
              "|---|" + "---|---|" * len(columns)]
    figures = best.user_attrs.get("ring", {})
    for label in figures:
        cells = []
        for _, item in columns:
            value = item.user_attrs.get("ring", {}).get(label)
            if value is None:
                cells += ["none", "none"]
                continue
            key = tuple(label.split())
            margin = score.margins({key: value}, bound)[key]
            cells += [f"{value:.5g}", f"{margin:+.4f}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("| least | " + " | ".join(f"{item.user_attrs.get('ring_least')} | {item.value:+.4f}"
                                           for _, item in columns) + " |")
    return "\n".join(lines)


def write_trials(study, path):
    """Each trial's state and its score at every step that it reached, one row per trial."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# Generated by python -m abbmatchcells.sizing --report --csv from the study "
                         f"{study.study_name}; do not edit."])
        writer.writerow(["trial", "state", "score"] + [f"{step}_score" for step in STEPS] + ["least", "failed"])
        for item in study.trials:
            state = "failed" if "failed" in item.user_attrs else item.state.name.lower()
            scores = [item.user_attrs.get(f"{step}_score") for step in STEPS]
            writer.writerow([item.number, state, "" if item.value is None else f"{item.value:.6g}"]
                            + ["" if value is None else f"{value:.6g}" for value in scores]
                            + [item.user_attrs.get("ring_least", ""), item.user_attrs.get("failed", "").replace(f"{spice.ROOT}/", "")[:120]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.sizing",
                                     description="size the delay stage with an Optuna study scored against the specification")
    parser.add_argument("--trials", type=int, default=TRIALS, help=f"trials in all (default {TRIALS})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"TPE sampler seed (default {SEED})")
    parser.add_argument("--storage", default=STORAGE, help="database URL that Optuna accepts (default SQLite in build/sizing)")
    parser.add_argument("--study", default=STUDY, help=f"study name (default {STUDY})")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes on this machine (default 1)")
    parser.add_argument("--workers", type=int, help="ngspice processes at once in each worker "
                                                    "(default: the cores over the jobs)")
    parser.add_argument("--steps", choices=STEPS, default=STEPS[-1], help="the last scoring step (default ring)")
    parser.add_argument("--sizes", default=str(delay_stage.SIZES), help="sizes the study starts from")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder")
    parser.add_argument("--worker", type=int, metavar="INDEX",
                        help="join an existing study as worker INDEX and run --trials of its trials")
    parser.add_argument("--create", action="store_true", help="only create the study, for workers elsewhere")
    parser.add_argument("--report", action="store_true", help="only print the study's best trial against the base")
    parser.add_argument("--write", metavar="PATH", help="write the best trial's sizes to this sizes file")
    parser.add_argument("--csv", metavar="PATH", help="write every trial's state and scores to this file")
    options = parser.parse_args(argv)
    if options.trials < 1 or options.jobs < 1 or (options.workers is not None and options.workers < 1):
        parser.error("--trials, --jobs and --workers must be at least 1")
    optuna = _optuna()
    started = time.monotonic()
    try:
        options.url, options.storage = options.storage, storage(optuna, options.storage)
        if options.worker is not None:
            work(options, options.worker)
            return 0
        if options.create:
            create(optuna, options.storage, options.study, options.seed, vco.load(options.sizes))
            return 0
        if not options.report:
            run(options)
        study = optuna.load_study(study_name=options.study, storage=options.storage)
        print(report(study, optuna))
        if options.csv:
            write_trials(study, options.csv)
            print(f"sizing: wrote {len(study.trials)} trials to {options.csv}")
        if options.write:
            done = finished(study, optuna)
            if not done:
                raise ValueError("no trial finished, so there are no sizes to write")
            best = best_trial(done)
            sizes = space.sizes_from(best.params, vco.load(options.sizes))
            pathlib.Path(options.write).write_text(
                sizes_text(sizes, options.study, study.user_attrs.get("seed", options.seed), len(study.trials), best))
            print(f"sizing: wrote trial {best.number}'s sizes to {options.write}")
    except (ValueError, OSError, RuntimeError, spice.SimulationError, optuna.exceptions.OptunaError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(f"sizing: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0
