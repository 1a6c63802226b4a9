# VCO supply current by stage phase

import argparse
import math
import os
import pathlib
import sys

from .. import spice
from ..conditions import MODELLED
from ..model import period
from . import ring, settle, vco

DECK = spice.ROOT / "benches" / "phases.sp"
STAGES = 3
WINDOWS = ("timing", "reset", "fall", "rise")
ENDS = ("from", "to", "charge", "peak")
FIGURES = ("timing_avg_na", "timing_peak_na", "reset_avg_na", "reset_peak_na", "edge_avg_na", "edge_peak_na")


def deck(header, netlist, points):
    """The run deck: vco.deck's header, netlist, timing and .ic lines around phases.sp,
    and whether the netlist is flat."""
    text = vco.deck(DECK, header, netlist, points)
    title, _, body = text.partition("\n")
    flat = 1 if vco._flat(pathlib.Path(netlist).read_text()) else 0
    return f"{title}\n.csparam flat={flat}\n{body}"


def _number(found, name):
    if name not in found:
        raise vco.BenchError(f"no {name} in the log")
    value = found[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise vco.BenchError(f"{name} is not a finite number: {value!r}")
    return float(value)


def window(found, phase, stage):
    """One phase window of one stage: start and end in s, charge in C, peak in A."""
    values = {end: _number(found, f"{phase}_{stage}_{end}") for end in ENDS}
    length = values["to"] - values["from"]
    if length < 0:
        raise vco.BenchError(f"the {phase} window of stage {stage} is reversed: "
                             f"{values['from']:.9g} s to {values['to']:.9g} s")
    if length == 0:
        raise vco.BenchError(f"the {phase} window of stage {stage} is empty at {values['from']:.9g} s")
    return dict(values, length=length)


def average(windows):
    """Charge in C over total length in s of one or more windows, in A."""
    return sum(item["charge"] for item in windows) / sum(item["length"] for item in windows)


def measured_period(found, params):
    """Start and end in s of the measured period, once the periods have settled."""
    edges = params["settle"] + params["measured"] + 1
    printed = _number(found, "edges")
    if printed != edges:
        raise vco.BenchError(f"the deck counted {printed:g} edges, the bench asks for {edges}")
    times = [_number(found, f"edge_{j}") for j in range(1, edges + 1)]
    periods = [(b - a) * 1e3 for a, b in zip(times, times[1:])]
    settle.settle(periods, params["settle"], params["measured"])
    tmax_us = _number(found, "tmax_us")
    if tmax_us * 1e-3 > vco.TSHARE * periods[-1]:
        raise vco.BenchError(f"tmax {tmax_us:g} us is over {vco.TSHARE * 100:g} % of the period "
                             f"{periods[-1]:g} ms")
    return times[-2], times[-1], periods


def stage_figures(found, stage, start, end):
    """A stage's average and peak current drawn from VDD in A in each phase.

    Every window must start inside the measured period, and the reset must end
    before IN rises again.
    """
    windows = {phase: window(found, phase, stage) for phase in WINDOWS}
    for phase, item in windows.items():
        if not start <= item["from"] < end:
            raise vco.BenchError(f"the {phase} window of stage {stage} starts at {item['from']:.9g} s, "
                                 f"outside the measured period {start:.9g} to {end:.9g} s")
    following = _number(found, f"reset_{stage}_next")
    if windows["reset"]["to"] > following:
        raise vco.BenchError(f"N1 of stage {stage} is not back within 50 mV of VDD at "
                             f"{following:.9g} s, where IN rises again")
    edges = (windows["fall"], windows["rise"])
    return {"timing_avg": average([windows["timing"]]), "timing_peak": windows["timing"]["peak"],
            "reset_avg": average([windows["reset"]]), "reset_peak": windows["reset"]["peak"],
            "edge_avg": average(edges), "edge_peak": max(item["peak"] for item in edges),
            "windows": windows, "reset_n1": _number(found, f"reset_{stage}_n1")}


def collect(found, params):
    """The measured period and each stage's phase figures from a run's figures."""
    start, end, periods = measured_period(found, params)
    stages = [stage_figures(found, stage, start, end) for stage in range(1, STAGES + 1)]
    return {"periods_ms": periods, "start": start, "end": end, "stages": stages}


def run(process, temp, vdd, header, netlist, folder, seed=None):
    """Run the deck once in a folder of its own and return its figures and ngspice's CPU time in s."""
    params = vco.bench_params(DECK)
    points = vco.timing(process, temp, vdd, params["shares"], mismatch=seed is not None)
    text = deck(header, netlist, points)

    found = spice.run(text, folder, "phases")

    # check the start and take the windows
    ring.refuse_fallback((pathlib.Path(folder) / "phases.out").read_text(), "phases")
    result = collect(found, params)
    result["cpu_s"] = spice.read_cpu(pathlib.Path(folder) / "phases.cpu")
    return result


def run_condition(condition, folder, seed=None, netlist=vco.SCHEMATIC):
    """Run the bench on the committed schematic at a named condition, outside signoff."""
    process, temp, vdd = MODELLED[condition]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(process, temp, vdd, seed=seed))
    return run(process, temp, vdd, header, netlist, folder, seed)


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.phases",
                                     description="run the VCO phase bench under signoff and print its figures")
    parser.parse_args(argv)
    try:
        run_at = vco._environment(os.environ if environ is None else environ)
        label = f"{run_at['corner']}, {run_at['vdd']:g} V, {run_at['temp']:g} C" + (
            f", seed {run_at['seed']}" if run_at["seed"] else "")
        print(f"phases: {label}: running", file=sys.stderr, flush=True)
        result = run(run_at["process"], run_at["temp"], run_at["vdd"], run_at["header"],
                     run_at["netlist"], run_at["folder"], run_at["seed"])
    except (vco.BenchError, ValueError, OSError, spice.SimulationError, period.ModelError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1

    # report the run on stderr
    shown = ", ".join(f"{value:.3f}" for value in result["periods_ms"])
    print(f"phases: periods {shown} ms, ngspice {result['cpu_s']:.1f} s of CPU", file=sys.stderr)
    for stage, figures in enumerate(result["stages"], 1):
        lengths = ", ".join(f"{phase} {item['length'] * 1e3:.3f} ms"
                            for phase, item in figures["windows"].items())
        print(f"phases: stage {stage}: {lengths}, N1 at the reset {figures['reset_n1']:.3f} V",
              file=sys.stderr)

    # print the figures, once per stage
    for figures in result["stages"]:
        for name in FIGURES:
            print(f"{name} = {figures[name.removesuffix('_na')] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
