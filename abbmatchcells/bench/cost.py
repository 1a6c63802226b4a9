# CPU cost of the benches

import argparse
import concurrent.futures
import math
import pathlib
import sys
import tomllib

from .. import spice
from . import phases, startup, vco

# every bench that signoff runs on the vco, in the order of the configuration
BENCHES = ("sweep", "mc", "startup", "supply", "temp", "phases")


class CostError(ValueError):
    pass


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
            runs[run.name] = sum(spice.read_cpu(path) for path in files)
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


def spec_rows(config):
    """The [[spec]] rows of a signoff configuration and of the files that it includes."""
    config = pathlib.Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CostError(f"can't read {config}: {error}") from error
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(spice.ROOT / name)
    return rows


def bench_conditions(config=spice.CONFIG, samples=40):
    """(bench, condition, seed) of every run that signoff makes of the vco's benches:
    each row's corners (all five unless the row names fewer) at its supply, and the
    mismatch rows' samples at tt."""
    rows = spec_rows(config)
    found = set()
    for row in rows:
        bench = row.get("figure", "").partition(".")[0]
        if row.get("cell") != "vco" or bench not in BENCHES:
            continue
        if bench == "mc":
            found.update(("mc", "tt", seed) for seed in range(1, samples + 1))
            continue
        low = row.get("at", {}).get("vdd") == 0.9
        for corner in row.get("corners", spice.CORNERS):
            found.add((bench, f"{corner}_0v9" if low else corner, None))
    return sorted(found, key=lambda job: (BENCHES.index(job[0]), job[1], job[2] or 0))


def measure(job, netlist, folder):
    """CPU seconds of one bench run outside signoff, summed over its ngspice runs.

    The startup bench runs its ramp case alone, because its fixed-point search
    belongs to the netlist that signoff hands it.
    """
    bench, condition, seed = job
    folder = pathlib.Path(folder)
    if bench == "phases":
        phases.run_condition(condition, folder, seed, netlist=netlist)
    elif bench == "startup":
        process, temp, vdd = vco.MODELLED[condition]
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.header(process, temp, vdd))
        result = startup.run_cases(header, netlist, process, temp, vdd, [], folder)
        if isinstance(result["ramp"], Exception):
            raise result["ramp"]
    else:
        vco.run_condition(bench, condition, folder, seed, netlist=netlist)
    return spice.folder_cpu(folder)


def measure_all(jobs, netlist, folder):
    """{job: CPU seconds} of every job, side by side, with progress on stderr; a failed
    run fails the whole measurement."""
    folder = pathlib.Path(folder)
    places = {job: folder / "_".join(str(part) for part in job if part is not None) for job in jobs}
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = {pool.submit(measure, job, netlist, places[job]): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                found[job] = future.result()
            except Exception as error:
                raise CostError(f"{places[job]}: {error}") from error
            print(f"cost: {len(found)} of {len(jobs)} done, {places[job].name} {found[job]:.1f} s",
                  file=sys.stderr, flush=True)
    return found


def measured_table(found):
    """Markdown rows of measured runs: each bench and supply's runs and CPU per run."""
    groups = {}
    for (bench, condition, _), seconds in found.items():
        label = f"{bench} at 0.9 V" if condition.endswith("_0v9") else bench
        groups.setdefault(label, []).append((condition, seconds))
    rows = ["| Bench | Runs | CPU per run (s) | Least and greatest (s) |", "|---|---|---|---|"]
    for label, items in groups.items():
        values = [seconds for _, seconds in items]
        rows.append(f"| {label} | {len(values)} | {sum(values) / len(values):.1f} "
                    f"| {min(values):.1f} to {max(values):.1f} |")
    return "\n".join(rows)


# each lever taken in turn on the mismatch bench's deck: the solver, the tmax over the
# model's period (1.5 before, FAST_RING now), the measured periods and reltol, then the
# halving tests of tmax and reltol on the settings taken, and the next cut, which is not
# taken: no settling period. From the committed row on, the solver is the one that
# spice.solver picks (None), as in the benches' own runs.
LEVERS = (
    ("before: Sparse, reltol 1e-4, tmax over 1.5, 3 measured", "sparse", 1.15 / 1.5, 1, 3, "1e-4"),
    ("KLU", "klu", 1.15 / 1.5, 1, 3, "1e-4"),
    ("tmax over 1.15", "klu", 1.0, 1, 3, "1e-4"),
    ("2 measured periods", "klu", 1.0, 1, 2, "1e-4"),
    ("reltol 1e-3, as committed", None, 1.0, 1, 2, "1e-3"),
    ("tmax halved", None, 0.5, 1, 2, "1e-3"),
    ("reltol halved", None, 1.0, 1, 2, "5e-4"),
    ("next cut: no settling period", None, 1.0, 0, 2, "1e-3"),
)
COMMITTED = 4


def lever_deck(netlist, condition, folder, tmax_scale, settle, measured, reltol):
    """The mismatch bench's run deck with one set of levers, written beside its bench
    and header in folder, and the bench's parameters."""
    process, temp, vdd = vco.MODELLED[condition]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "mc.sp"
    bench.write_text(vco.BENCHES["mc"].read_text().replace("settle=1 measured=2",
                                                           f"settle={settle} measured={measured}"))
    (folder / "vco_points.inc").write_text((vco.BENCHES["mc"].parent / "vco_points.inc").read_text())
    params = vco.bench_params(bench)
    if (params["settle"], params["measured"]) != (settle, measured):
        raise CostError(f"{bench}: the deck kept {params['settle']} settling and {params['measured']} "
                        f"measured periods, not {settle} and {measured}")
    header = folder / "header.spice"
    header.write_text(spice.header(process, temp, vdd, reltol=reltol))
    points = vco.timing(process, temp, vdd, params["shares"])
    for point in points:
        point["tmax"] *= tmax_scale
    return vco.deck(bench, header, netlist, points), params


def lever_run(netlist, condition, folder, matrix, tmax_scale, settle, measured, reltol):
    """The mismatch bench's period in ms and its CPU seconds with one set of levers."""
    deck, params = lever_deck(netlist, condition, folder, tmax_scale, settle, measured, reltol)
    found = spice.run(deck, folder, "mc", matrix=matrix)
    point = vco.collect(found, params)[0]
    return point["period_ms"], spice.read_cpu(pathlib.Path(folder) / "mc.cpu")


def levers(netlist, condition, folder):
    """{label: (period in ms, CPU in s)} of every set of LEVERS, side by side."""
    folder = pathlib.Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(LEVERS)) as pool:
        futures = {label: pool.submit(lever_run, netlist, condition, folder / f"lever{index}", *settings)
                   for index, (label, *settings) in enumerate(LEVERS)}
        return {label: future.result() for label, future in futures.items()}


def lever_table(found):
    """Markdown rows: each lever's period and CPU, and the change from the row before,
    with the halving tests set against the committed settings."""
    rows = ["| Setting | Period (ms) | Change (%) | CPU (s) |", "|---|---|---|---|"]
    labels = list(found)
    committed = found[LEVERS[COMMITTED][0]]
    for index, label in enumerate(labels):
        period, seconds = found[label]
        reference = committed[0] if index > COMMITTED else found[labels[index - 1]][0] if index else period
        change = "" if index == 0 else f"{(period / reference - 1) * 100:+.3f}"
        rows.append(f"| {label} | {period:.3f} | {change} | {seconds:.1f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.cost",
                                     description="CPU of every bench run that a signoff run kept, and its time on N "
                                                 "cores, or with --netlist the CPU of each bench's runs on a netlist")
    parser.add_argument("--spec", default="build/signoff/abbmatchcells/spec",
                        help="the spec folder of a signoff run")
    parser.add_argument("--cores", type=int, nargs="+", default=[8, 2])
    parser.add_argument("--netlist", help="run every bench's conditions on this netlist outside signoff")
    parser.add_argument("--samples", type=int, default=4, help="mismatch samples to run with --netlist")
    parser.add_argument("--levers", metavar="CONDITION",
                        help="with --netlist, the mismatch bench at this condition under each lever in turn")
    parser.add_argument("--folder", default=str(spice.RUNS / "cost"))
    options = parser.parse_args(argv)
    try:
        if options.netlist and options.levers:
            print(lever_table(levers(options.netlist, options.levers, options.folder)))
            return 0
        if options.netlist:
            jobs = bench_conditions(samples=options.samples)
            print(f"cost: {len(jobs)} runs on {options.netlist}", file=sys.stderr, flush=True)
            print(measured_table(measure_all(jobs, options.netlist, options.folder)))
            return 0
        runs = spec_runs(options.spec)
        print(table(runs))
        cpu = sum(sum(found.values()) for found in runs.values())
        longest = max(max(found.values()) for found in runs.values())
        for cores in options.cores:
            print(f"on {cores} cores: {minutes_on(cpu, cores, longest):.1f} min at least")
    except (CostError, ValueError, spice.SimulationError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
