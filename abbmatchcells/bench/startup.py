# VCO start-up from a VDD ramp and from every fixed point of the ring

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy

from .. import spice
from ..conditions import MODELLED
from ..model import period
from . import compare, fixed_points, ring, vco, wires

DECK = spice.ROOT / "benches" / "startup.sp"
# a fast ramp: this share of the model's period
RAMP_SHARE = 0.01
# growth time constants before the window, and the subthreshold slope factor that sets them
GROWTH = 10
SLOPE = 1.5
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REPEAT_LIMIT = 0.005
# node values on each .ic line
IC_WORDS = 8
# a further cut of tmax below the hand model's lowest supply
BELOW_MODEL = 2.0


class StartupError(RuntimeError):
    pass


def counts(path=DECK):
    """The deck's settle and counted numbers of period bounds."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise StartupError(f"can't read the bench {path}: {error}") from error
    values = {}
    for line in vco.PARAM.findall(text):
        for word in line.split():
            name, _, value = word.partition("=")
            values[name.lower()] = value
    found = {}
    for name, least in (("settle", 0), ("counted", 2)):
        if name not in values:
            raise StartupError(f"{path}: no '{name}=' on a .param line")
        found[name] = vco._whole(f"{path}: {name}", values[name], least)
    return found


def reference(process, temp, vdd):
    """The hand model's condition nearest a run: its own, or the process's at 27 C
    nearest in supply."""
    try:
        return vco.model_condition(process, temp, vdd)
    except vco.BenchError:
        pass
    names = [(abs(v - vdd), name) for name, (p, t, v) in MODELLED.items() if p == process and t == 27]
    if not names:
        raise StartupError(f"the hand model has no condition for {process}")
    return min(names)[1]


def growth(process, temp, vdd, n1, vcon):
    """Growth time constant C n UT / I in s of N1 at a fixed point, and N1's thermal
    noise sqrt(kT/C) in V.

    C and the sink's current I come from the hand model at the nearest modelled
    condition, with N1 - VCON held inside its capacitor table; away from the model's
    own conditions the time constant is scaled by the estimated period over the
    reference condition's.
    """
    name = reference(process, temp, vdd)
    stage = vco._stage(name)
    low, high = stage._c1_range
    node = min(max(n1, vcon + low), vcon + high)
    capacitance = compare.positive("N1's capacitance", stage.capacitance(node, vcon), "number of F")
    current = compare.positive("the sink's current", stage.sink(min(max(n1, 0.0), stage.vdd)), "number of A")
    kelvin = temp + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    tau = capacitance * SLOPE * thermal / current
    estimate, exact = vco.model_period(process, temp, vdd, 0.5)
    if not exact:
        tau *= estimate / stage.delays(0.5)["period"]
    return tau, math.sqrt(BOLTZMANN * kelvin / capacitance)


def fixed_conditions(point, flat, kick=0.0, pieces=None):
    """.ic lines that hold the ring at a fixed point, with N1 of stage 1 raised by kick in V.

    pieces, from wires.pieces of an extracted netlist, gives every piece of each
    net its value, so that a net cut by wire resistors starts whole.
    """
    def held(name, value):
        name = name.lower()
        if pieces is None:
            return [f"v(xdut.{name})={value:.12g}"]
        if name not in pieces:
            raise StartupError(f"the netlist has no node {name} under the vco to hold")
        return [f"v(xdut.{piece})={value:.12g}" for piece in pieces[name]]

    lines = ["* a fixed point of the ring, found stage by stage"]
    for k in range(1, fixed_points.STAGES + 1):
        n1, n2 = (probe.removeprefix("xdut.") for probe in fixed_points.probes(flat, k))
        values = held(f"ring{k}", point["outputs"][k - 1]) \
            + held(n1, point["n1"][k - 1] + (kick if k == 1 else 0.0)) + held(n2, point["n2"][k - 1])
        for start in range(0, len(values), IC_WORDS):
            lines.append(".ic " + " ".join(values[start:start + IC_WORDS]))
    return "\n".join(lines)


def deck(header, netlist, values, conditions="", bench=DECK):
    """A run deck: the bench's title and body with the header, the netlist, the case's
    parameters and its .ic lines."""
    title, _, body = pathlib.Path(bench).read_text().partition("\n")
    lines = [title, f".include {pathlib.Path(header).resolve()}", f".include {pathlib.Path(netlist).resolve()}",
             ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())]
    if conditions:
        lines.append(conditions)
    return "\n".join(lines) + "\n" + body


def read_output(path):
    """Time and OUT columns of the deck's wrdata file; a missing, short or garbled file fails."""
    path = pathlib.Path(path)
    try:
        rows = spice.read_rows(path, 2)
    except OSError as error:
        raise StartupError(f"no waveform written: {error}") from error
    except ValueError as error:
        raise StartupError(str(error)) from None
    if len(rows) < 2:
        raise StartupError(f"{path.name}: {len(rows)} rows, too few for a transient")
    rows = numpy.array(rows)
    if numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise StartupError(f"{path.name}: time does not rise row by row")
    return rows[:, 0], rows[:, 1]


def falling_edges(times, values, level, start, stop):
    """Times where the waveform falls through level within [start, stop], by linear
    interpolation between samples."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    above = values[:-1] >= level
    below = values[1:] < level
    found = []
    for index in numpy.nonzero(above & below)[0]:
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        crossing = t0 + (v0 - level) / (v0 - v1) * (t1 - t0)
        if start <= crossing <= stop:
            found.append(float(crossing))
    return found


def whole_periods(edges, tmax, label):
    """The count of whole periods between falling edges, and the periods in s.

    With two periods or more, the last two must agree within REPEAT_LIMIT and tmax
    must be at most TSHARE of the shortest, or the case fails.
    """
    periods = [b - a for a, b in zip(edges, edges[1:])]
    if len(periods) >= 2:
        if not compare.within(periods[-2], periods[-1], REPEAT_LIMIT):
            shown = ", ".join(f"{value * 1e3:.3f}" for value in periods)
            raise StartupError(f"{label}: the last two periods differ by more than "
                               f"{REPEAT_LIMIT * 100:g} %: {shown} ms")
        if tmax > vco.TSHARE * min(periods):
            raise StartupError(f"{label}: tmax {tmax * 1e6:g} us is over {vco.TSHARE * 100:g} % "
                               f"of the period {min(periods) * 1e3:g} ms")
    return len(periods), periods


def timing(process, temp, vdd):
    """Period bound and tmax in s at a condition.

    Away from the hand model's own conditions the period is only estimated, so tmax
    is also held to the shortest period that the model gives the process at 27 C.
    Below the model's lowest supply the estimate is an extrapolation, and the ring
    ran up to 3.3 times faster than it there (tt at 0.4 V in make fixed-points), so
    tmax is cut by BELOW_MODEL once more.
    """
    found = vco.timing(process, temp, vdd, [0.5])[0]
    if not found["exact"]:
        modelled = [v for name, (p, t, v) in MODELLED.items() if p == process and t == 27]
        shortest = min(vco.model_period(process, 27, v, 0.5)[0] for v in modelled)
        found["tmax"] = min(found["tmax"], vco.TSHARE * shortest / vco.FAST_RING / vco.ESTIMATE_TMAX)
        if vdd < min(modelled):
            found["tmax"] /= BELOW_MODEL
    return found


def window_count(counted, most):
    """A caller's count of period bounds in the window: a whole number from 2 to the bench's own."""
    if isinstance(counted, bool) or not isinstance(counted, int) or not 2 <= counted <= most:
        raise StartupError(f"counted must be a whole number from 2 to the bench's {most}, not {counted!r}")
    return counted


def cases(process, temp, vdd, points, flat, kick=False, ramp=True, rejected=False, bench=DECK, counted=None,
          pieces=None):
    """(name, parameters, .ic lines, window) for the ramp and each fixed point.

    Every validated point is started; with rejected, so is each candidate that
    validation refused, as the nearest start that the search gives to a fixed
    point it could not reach. With kick, N1 of stage 1 starts its thermal noise
    above the point. counted, where given, shortens the window to fewer period
    bounds than the bench counts. pieces is passed on to fixed_conditions.
    """
    numbers = counts(bench)
    if counted is not None:
        numbers["counted"] = window_count(counted, numbers["counted"])
    found_timing = timing(process, temp, vdd)
    bound, tmax = found_timing["bound"], found_timing["tmax"]
    found = []
    if ramp:
        rise = RAMP_SHARE * found_timing["model"]
        opens = rise + numbers["settle"] * bound
        found.append(("ramp", {"vstart": 0.0, "tramp": rise, "tstop": opens + numbers["counted"] * bound,
                               "tmax": tmax}, "", (opens, opens + numbers["counted"] * bound)))
    for index, point in enumerate(points, 1):
        if not (point["valid"] or rejected):
            continue
        tau, noise = growth(process, temp, vdd, point["n1"][0], 0.5 * vdd)
        opens = GROWTH * tau + numbers["settle"] * bound
        stop = opens + numbers["counted"] * bound
        name = f"{'fixed' if point['valid'] else 'rejected'} point {index}"
        found.append((name, {"vstart": vdd, "tramp": 1e-9, "tstop": stop, "tmax": tmax},
                      fixed_conditions(point, flat, noise if kick else 0.0, pieces), (opens, stop)))
    return found


def run_cases(header, netlist, process, temp, vdd, points, folder, kick=False, ramp=True, rejected=False,
              workers=None, log=None, counted=None):
    """Whole periods counted in each case's window: {name: (count, periods)} or the error."""
    log = log or (lambda text: print(f"startup: {text}", file=sys.stderr, flush=True))
    folder = pathlib.Path(folder)
    text = pathlib.Path(netlist).read_text()
    try:
        pieces = wires.pieces(text)
    except wires.WireError as error:
        raise StartupError(f"{pathlib.Path(netlist).name}: {error}") from None
    chosen = cases(process, temp, vdd, points, vco._flat(text), kick, ramp, rejected, counted=counted,
                   pieces=pieces)
    places = [folder / re.sub(r"\W+", "_", name) for name, _, _, _ in chosen]
    jobs = [(deck(header, netlist, values, conditions), place)
            for (_, values, conditions, _), place in zip(chosen, places)]
    results = {}
    for (name, values, _, window), place, found in zip(chosen, places,
                                                        spice.run_many(jobs, workers, "startup")):
        try:
            if isinstance(found, Exception):
                raise found
            ring.refuse_fallback((place / "run.out").read_text(), name)
            times, out = read_output(place / "out")
            edges = falling_edges(times, out, 0.5 * vdd, *window)
            results[name] = whole_periods(edges, values["tmax"], name)
            shown = ", ".join(f"{value * 1e3:.3f}" for value in results[name][1]) or "none"
            log(f"{name}: {results[name][0]} whole periods in {window[0]:.4g} to {window[1]:.4g} s: {shown} ms")
        except (StartupError, spice.SimulationError, OSError) as error:
            results[name] = error
            log(f"{name}: failed: {error}")
    return results


def study(process, temp, vdd, folder, netlist=vco.SCHEMATIC, kick=True, ramp=False, workers=1, counted=None):
    """The fixed points of the ring at one condition and the ring started from each,
    the candidates that validation refused included, with a thermal-noise kick:
    {"points": [...], "results": {case: (count, periods) or error}}.

    A search that fails leaves its error in place of the points. counted shortens
    the starts' window as in cases().
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(process, temp, vdd))
    label = f"{process} {vdd:g} V {temp:g} C"
    log = lambda text: print(f"startup {label}: {text}", file=sys.stderr, flush=True)
    try:
        points = fixed_points.search(header, netlist, vdd, folder / "fixed_points",
                                     log=lambda text: log(f"fixed points: {text}"), workers=workers)
    except (fixed_points.FixedPointError, spice.SimulationError) as error:
        log(f"search failed: {error}")
        return {"points": error, "results": {}}
    results = run_cases(header, netlist, process, temp, vdd, points, folder, kick, ramp, True, workers, log,
                        counted)
    return {"points": points, "results": results}


def leaves(result, least=3):
    """Whether the ring left every point that a study started, validated or refused,
    for at least `least` whole periods that settled; a failed search or case fails."""
    if isinstance(result["points"], Exception):
        return False
    names = [f"{'fixed' if point['valid'] else 'rejected'} point {index}"
             for index, point in enumerate(result["points"], 1)]
    for name in names:
        found = result["results"].get(name)
        if found is None or isinstance(found, Exception) or found[0] < least:
            return False
    return True


def lowest_supply(process, folder, netlist=vco.SCHEMATIC, temp=27, supplies=None):
    """The lowest supply of a list at which every stage switches, and each tried supply's answer."""
    supplies = supplies or [round(0.2 + 0.05 * k, 2) for k in range(15)]
    tried = {}
    for vdd in supplies:
        place = pathlib.Path(folder) / f"switch_{vdd:g}"
        place.mkdir(parents=True, exist_ok=True)
        header = place / "header.spice"
        header.write_text(spice.header(process, temp, vdd))
        tried[vdd] = fixed_points.switches(header, netlist, vdd, place)
        print(f"startup: {process} {vdd:g} V: the stages {'switch' if tried[vdd] else 'do not switch'}",
              file=sys.stderr, flush=True)
        if tried[vdd]:
            return vdd, tried
    raise StartupError(f"the stages do not switch at {process} up to {supplies[-1]:g} V")


def supply_steps(lowest, top=1.98, step=0.1):
    """Supplies from the lowest switching one to top, step apart, top included."""
    found, vdd = [], lowest
    while vdd < top - 1e-9:
        found.append(round(vdd, 3))
        vdd = math.floor(round(vdd / step, 6) + 1) * step
    return found + [top]


def table(results):
    """Markdown rows of the stepped study: {(process, vdd): study result}."""
    rows = ["| Corner | VDD (V) | Candidates | Validated | Whole periods after each start | Search |",
            "|---|---|---|---|---|---|"]
    for (process, vdd), result in results.items():
        if isinstance(result["points"], Exception):
            rows.append(f"| {process} | {vdd:g} | | | | failed: {str(result['points'])[:160]} |")
            continue
        points = result["points"]
        counts_shown = []
        for name, found in result["results"].items():
            counts_shown.append(f"{name}: {'failed' if isinstance(found, Exception) else found[0]}")
        rows.append(f"| {process} | {vdd:g} | {len(points)} | {sum(point['valid'] for point in points)} "
                    f"| {'; '.join(counts_shown) or 'none started'} | clean |")
    return "\n".join(rows)


MARK = "<!-- fixed-point table: written by make fixed-points (python -m abbmatchcells.bench.startup --steps) -->"


def write_table(path, text):
    """Put the table between the two marker lines of a document, replacing what lay there."""
    path = pathlib.Path(path)
    document = path.read_text()
    parts = document.split(MARK)
    if len(parts) != 3:
        raise StartupError(f"{path} must hold the marker line twice: {MARK}")
    path.write_text(parts[0] + MARK + "\n" + text + "\n" + MARK + parts[2])


def step(text):
    """A supply step CORNER:VDD, as --at takes it."""
    process, _, vdd = text.partition(":")
    try:
        value = float(vdd)
    except ValueError:
        value = math.nan
    if process not in spice.CORNERS or not 0 < value <= 1.98:
        raise argparse.ArgumentTypeError(f"a step is a corner and a supply up to 1.98 V, as ff:0.4, not {text!r}")
    return process, value


def steps_main(options):
    folder = pathlib.Path(options.folder)
    jobs = list(options.at or [])
    for process in ([] if jobs else options.corners):
        lowest, _ = lowest_supply(process, folder / process)
        jobs += [(process, vdd) for vdd in supply_steps(lowest)]
    print(f"startup: {len(jobs)} conditions to study", file=sys.stderr, flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        futures = {job: pool.submit(study, job[0], 27, job[1], folder / job[0] / f"{job[1]:g}")
                   for job in jobs}
        results = {job: futures[job].result() for job in jobs}
    text = table(results)
    print(text)
    if options.doc:
        write_table(options.doc, text)
    failed = [job for job, result in results.items() if not leaves(result)]
    for process, vdd in failed:
        print(f"startup: {process} {vdd:g} V: a start did not oscillate or the search failed", file=sys.stderr)
    return 1 if failed else 0


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.startup",
                                     description="run the VCO start-up bench under signoff and print its figure, "
                                                 "or with --steps study every fixed point over VDD steps")
    parser.add_argument("--steps", action="store_true",
                        help="search and start every fixed point from the lowest switching supply to 1.98 V")
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS), choices=spice.CORNERS)
    parser.add_argument("--folder", default=str(spice.RUNS / "fixed_point_steps"))
    parser.add_argument("--workers", type=int, default=max(1, spice.cores() - 1))
    parser.add_argument("--doc", help="with --steps, write the table into this document between its markers")
    parser.add_argument("--at", nargs="+", type=step, metavar="CORNER:VDD",
                        help="with --steps, study these steps alone (ff:0.4) and print their rows")
    options = parser.parse_args(argv)
    if options.at and (options.doc or not options.steps):
        parser.error("--at goes with --steps and without --doc, because its rows are not the whole table")
    if options.steps:
        try:
            return steps_main(options)
        except (StartupError, fixed_points.FixedPointError, spice.SimulationError) as error:
            print(f"startup: {error}", file=sys.stderr)
            return 1
    try:
        run_at = vco._environment(os.environ if environ is None else environ)
        folder = pathlib.Path(run_at["folder"])
        print(f"startup: {run_at['corner']}, {run_at['vdd']:g} V, {run_at['temp']:g} C: "
              "searching the fixed points on a copy with every wire resistor merged", file=sys.stderr, flush=True)
        # examine the candidates side by side, as the starts run, to keep ff's eight within the bench's minutes
        points = fixed_points.search(run_at["header"], run_at["netlist"], run_at["vdd"], folder / "fixed_points",
                                     workers=spice.cores())
        if not any(point["valid"] for point in points):
            print("startup: no validated fixed point; the ramp and the refused candidates run",
                  file=sys.stderr)
        results = run_cases(run_at["header"], run_at["netlist"], run_at["process"], run_at["temp"],
                            run_at["vdd"], points, folder, rejected=True)
    except (StartupError, fixed_points.FixedPointError, vco.BenchError, ValueError, spice.SimulationError,
            period.ModelError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    failed = [name for name, result in results.items() if isinstance(result, Exception)]
    if failed:
        print(f"startup: {', '.join(failed)} failed", file=sys.stderr)
        return 1
    print(f"periods = {min(count for count, _ in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
