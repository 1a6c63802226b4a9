# CPU cost of the benches

import argparse
import math
import pathlib
import sys

# every bench that signoff runs on the vco, in the order of the configuration
BENCHES = ("sweep", "mc", "startup", "supply", "temp", "phases")


class CostError(ValueError):
    pass


def read_cpu(path):
    """CPU seconds of one ngspice run from the NAME.cpu file that spice.run writes."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CostError(f"no CPU time for {path}: {error}") from error
    try:
        seconds = float(text)
    except ValueError:
        seconds = math.nan
    if not math.isfinite(seconds) or seconds < 0:
        raise CostError(f"{path}: garbled CPU time {text.strip()!r}")
    return seconds


def spec_runs(folder, benches=BENCHES):
    """{bench: {run: CPU seconds}} from a signoff spec folder, where each run is one
    command of a bench (a corner, a sample or a supply) and its CPU is the sum over
    every ngspice run under it.

    A bench with no folder, a run folder with no CPU file under it, or a garbled
    CPU file fails.
    """
    folder = pathlib.Path(folder)
    found = {}
    for bench in benches:
        place = folder / bench
        if not place.is_dir():
            raise CostError(f"no runs of {bench} under {folder}")
        runs = {}
        for run in sorted(path for path in place.iterdir() if path.is_dir()):
            files = sorted(run.rglob("*.cpu"))
            if not files:
                raise CostError(f"{run}: no CPU time, so no ngspice run kept one")
            runs[run.name] = sum(read_cpu(path) for path in files)
        if not runs:
            raise CostError(f"{place}: no runs")
        found[bench] = runs
    return found


def minutes_on(cpu_seconds, cores, longest=0.0):
    """Wall minutes of a set of independent runs shared over cores: their CPU over the
    cores, and never less than the longest run."""
    if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise CostError(f"cores must be a whole number of at least 1, not {cores!r}")
    if not all(math.isfinite(value) and value >= 0 for value in (cpu_seconds, longest)):
        raise CostError(f"CPU times must be finite and not negative: {cpu_seconds!r}, {longest!r}")
    return max(cpu_seconds / cores, longest) / 60


def table(runs):
    """Markdown rows: each bench's runs, its CPU in all, per run and its longest run."""
    rows = ["| Bench | Runs | CPU in all (min) | CPU per run (s) | Longest run (s) |", "|---|---|---|---|---|"]
    total = 0.0
    for bench, found in runs.items():
        seconds = sum(found.values())
        total += seconds
        rows.append(f"| {bench} | {len(found)} | {seconds / 60:.1f} | {seconds / len(found):.1f} "
                    f"| {max(found.values()):.1f} |")
    rows.append(f"| all | {sum(len(found) for found in runs.values())} | {total / 60:.1f} | | |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.cost",
                                     description="CPU of every bench run that a signoff run kept, and its time on N cores")
    parser.add_argument("--spec", default="build/signoff/abbmatchcells/spec",
                        help="the spec folder of a signoff run")
    parser.add_argument("--cores", type=int, nargs="+", default=[8, 2])
    options = parser.parse_args(argv)
    try:
        runs = spec_runs(options.spec)
        print(table(runs))
        cpu = sum(sum(found.values()) for found in runs.values())
        longest = max(max(found.values()) for found in runs.values())
        for cores in options.cores:
            print(f"on {cores} cores: {minutes_on(cpu, cores, longest):.1f} min at least")
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
