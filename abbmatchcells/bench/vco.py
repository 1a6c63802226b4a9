# VCO benches, run by signoff as commands

import argparse
import bisect
import functools
import math
import os
import pathlib
import re
import sys

from .. import spice
from ..conditions import MODELLED
from ..model import period
from . import compare, fit, ring, settle

BENCHES = {name: spice.ROOT / "benches" / f"{name}.sp" for name in ("sweep", "mc", "supply", "temp")}
SCHEMATIC = spice.ROOT / "cells" / "vco.spice"

# tmax over the shortest period that the ring can run
TSHARE = 0.003
# The settled schematic ring ran at most 8.4 % faster than the hand model at the model's
# own conditions (sf at 0.9 V), and one of 40 mismatch samples at tt ran at 1.66 times the
# model's frequency, so tmax takes the model's period over these.
FAST_RING = 1.15
FAST_SAMPLE = 2.0
# more room where the period is only estimated: the ring at ss and fs ran up to 2.7
# times the estimate between 1.26 and 1.44 V, where the period peaks, and at 1.98 V
# up to 1.92 times the estimated frequency
ESTIMATE_BOUND = 3.0
ESTIMATE_TMAX = 2.0
TIMESTEP_LIMIT = 0.02
# a bench's own supplies and temperatures
SUPPLY_RANGE = (0.9, 1.98)
TEMP_RANGE = (-40, 125)
# supply sensitivity from the points this far either side of the corner's supply
SUPPLY_STEP = 0.18
# temperature drift from the cold and hot points, against the one at 27 C
DRIFT_TEMPS = (-20, 27, 85)
REPEAT_LIMIT = settle.TOLERANCE
# the ring's outputs fall in this order after OUT falls
FALL_ORDER = (2, 1, 3)
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

PARAM = re.compile(r"^\.param\s+(.*)$", re.MULTILINE | re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


class BenchError(ValueError):
    pass


def _whole(name, text, least):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or value != int(value) or value < least:
        raise BenchError(f"{name} must be a whole number of at least {least}, not {text!r}")
    return int(value)


def _number(name, text, low, high, unit):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not low <= value <= high:
        raise BenchError(f"{name} must be a number from {low:g} to {high:g} {unit}, not {text!r}")
    return value


def _point_values(path, values, name, points, low, high, unit):
    """Each point's name_K from a bench deck, or None where the deck sets none of them."""
    texts = [values.get(f"{name}_{k}") for k in range(1, points + 1)]
    if all(text is None for text in texts):
        return None
    missing = [f"{name}_{k}" for k, text in enumerate(texts, 1) if text is None]
    if missing:
        raise BenchError(f"{path}: {points} points but no {', '.join(missing)}")
    return [_number(f"{path}: {name}_{k}", text, low, high, unit) for k, text in enumerate(texts, 1)]


def bench_params(path):
    """Points, settle and measured counts, and each point's share of VDD, from a bench deck.

    A deck that sets vdd_K or temp_K for its points also gives "supplies" in V or
    "temps" in C.
    """
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"can't read the bench {path}: {error}") from error
    values = {}
    for line in PARAM.findall(text):
        for word in line.split():
            name, _, value = word.partition("=")
            values[name.lower()] = value
    for name in ("points", "settle", "measured"):
        if name not in values:
            raise BenchError(f"{path}: no '{name}=' on a .param line")
    points = _whole(f"{path}: points", values["points"], 1)
    shares = []
    for k in range(1, points + 1):
        text = values.get(f"share_{k}")
        if text is None:
            raise BenchError(f"{path}: {points} points but no share_{k}")
        try:
            share = float(text)
        except ValueError:
            share = math.nan
        if not 0 < share < 1:
            raise BenchError(f"{path}: share_{k} must be a share of VDD between 0 and 1, not {text!r}")
        shares.append(share)
    supplies = _point_values(path, values, "vdd", points, *SUPPLY_RANGE, "V")
    temps = _point_values(path, values, "temp", points, *TEMP_RANGE, "C")

    # refuse a point that repeats another's share, supply and temperature
    keys = list(zip(shares, supplies or shares, temps or shares))
    if len(set(keys)) != len(keys):
        raise BenchError(f"{path}: a point repeats: VCON shares {shares}"
                         + (f", supplies {supplies}" if supplies else "") + (f", temperatures {temps}" if temps else ""))
    params = {"shares": shares, "settle": _whole(f"{path}: settle", values["settle"], 0),
              "measured": _whole(f"{path}: measured", values["measured"], 2)}
    if supplies:
        params["supplies"] = supplies
    if temps:
        params["temps"] = temps
    return params


def model_condition(process, temp, vdd):
    """The hand model's condition for a run at a process, temperature and supply."""
    vdd = compare.positive("the supply", vdd, "number of V")
    names = [name for name, (p, t, v) in MODELLED.items()
             if p == process and t == temp and math.isclose(v, vdd, abs_tol=1e-9)]
    if not names:
        raise BenchError(f"the hand model has no condition for {process} at {temp:g} C and {vdd:g} V")
    return names[0]


@functools.lru_cache(maxsize=None)
def _stage(condition):
    return period.Stage(condition)


def _log_interp(x, points):
    """exp of log y interpolated in x through (x, y) points, straight on past either end."""
    points = sorted(points)
    if len(points) == 1:
        return points[0][1]
    index = max(1, min(len(points) - 1, bisect.bisect_left([p[0] for p in points], x)))
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return math.exp(math.log(y0) + (math.log(y1) - math.log(y0)) * (x - x0) / (x1 - x0))


def model_period(process, temp, vdd, share):
    """The hand model's period in s at VCON = share * VDD, and whether the condition is
    one of the model's own.

    Elsewhere the period is estimated: log-interpolated in VDD between the process's
    modelled supplies at 27 C, and scaled by tt's period at the temperature against
    27 C, log-interpolated in temperature.
    """
    vdd = compare.positive("the supply", vdd, "number of V")
    try:
        return _stage(model_condition(process, temp, vdd)).delays(share)["period"], True
    except BenchError:
        pass
    supplies = [(v, _stage(name).delays(share)["period"]) for name, (p, t, v) in MODELLED.items()
                if p == process and t == 27]
    if not supplies:
        raise BenchError(f"the hand model has no condition for {process}")
    estimate = _log_interp(vdd, supplies)
    if temp != 27:
        typical = {t: _stage(name).delays(share)["period"] for name, (p, t, v) in MODELLED.items()
                   if p == "tt" and math.isclose(v, 1.8)}
        estimate *= _log_interp(temp, list(typical.items())) / typical[27]
    return estimate, False


def timing(process, temp, vdd, shares, mismatch=False, supplies=None, temps=None):
    """Each point's period bound in s and its tmax in s, from the hand model at the
    point's own supply and temperature where supplies or temps give them.

    The bound is the model's period times its error (and the slowest mismatch
    sample's share for a mismatch run); tmax is TSHARE of the model's period over
    FAST_RING, or over FAST_SAMPLE for a mismatch run. Where the period is only
    estimated, the bound is ESTIMATE_BOUND times longer and tmax ESTIMATE_TMAX
    times shorter.
    """
    supplies = supplies or [vdd] * len(shares)
    temps = temps or [temp] * len(shares)
    if not len(supplies) == len(temps) == len(shares):
        raise BenchError(f"{len(shares)} VCON shares, {len(supplies)} supplies and {len(temps)} temperatures")
    found = []
    for share, point_vdd, point_temp in zip(shares, supplies, temps):
        model, exact = model_period(process, point_temp, point_vdd, share)
        longer, shorter = (1, 1) if exact else (ESTIMATE_BOUND, ESTIMATE_TMAX)
        fast = FAST_SAMPLE if mismatch else FAST_RING
        found.append({"model": model, "bound": period.headroom(model, mismatch) * longer,
                      "tmax": TSHARE * model / fast / shorter, "exact": exact})
    return found


def _flat(netlist):
    """Whether the vco subcircuit of a netlist is flat, as an extracted one is."""
    match = re.search(r"^\.subckt\s+vco\b(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("the netlist holds no subcircuit vco")
    return not re.search(r"^xstage1\s", match.group(1), re.MULTILINE | re.IGNORECASE)


def initial_conditions(netlist):
    """.ic lines that start the ring in step: stage 1 timing, stage 2 fired, stage 3 in reset."""
    join = "_" if _flat(netlist) else "."
    high, low = "{vdd}", "0"
    lines = [f".ic v(xdut.ring1)={high} v(xdut.ring2)={low} v(xdut.ring3)={high}"]
    for k, (n1, n2) in enumerate(((high, low), (low, high), (high, low)), 1):
        lines.append(f".ic v(xdut.xstage{k}{join}n1)={n1} v(xdut.xstage{k}{join}n2)={n2}")
    return "\n".join(lines)


def deck(bench, header, netlist, points):
    """A run deck: the bench's title and body with the header, the netlist, each point's
    bound and tmax, whether the bench sets supplies or temperatures, and the starting
    .ic lines."""
    bench = pathlib.Path(bench)
    params = bench_params(bench)
    names = ["tbound", "tmax", "share"] + ["vdd"] * ("supplies" in params) + ["temp"] * ("temps" in params)
    title, _, body = bench.read_text().partition("\n")
    netlist = pathlib.Path(netlist)
    body = INCLUDE.sub(lambda match: f".include {(bench.parent / match.group(1)).resolve()}", body)
    lines = [title, f".include {pathlib.Path(header).resolve()}", f".include {netlist.resolve()}",
             f".csparam vary_vdd={int('supplies' in params)} vary_temp={int('temps' in params)}"]
    for k, point in enumerate(points, 1):
        lines.append(f".param tbound_{k}={point['bound']:.6g} tmax_{k}={point['tmax']:.6g}")
        lines += [f".csparam {name}_{k}={{{name}_{k}}}" for name in names]
    lines.append(initial_conditions(netlist.read_text()))
    return "\n".join(lines) + "\n" + body


def _figure(found, name):
    if name not in found:
        raise BenchError(f"no {name} in the log")
    return found[name]


def ordered(edges, falls):
    """Whether the ring's outputs fall between two falling edges of OUT, in FALL_ORDER.

    edges is the pair of OUT edge times in s, and falls maps ring output k to its first
    fall after the first edge. A second fall of an output within the period is not seen.
    """
    times = [edges[0]] + [falls[k] for k in FALL_ORDER] + [edges[1]]
    return all(a < b for a, b in zip(times, times[1:]))


def _applied(found, name, wanted, unit):
    value = _figure(found, name)
    if not math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-9):
        raise BenchError(f"ngspice ran at {value:g} {unit} where the bench asks for {wanted:g} {unit}")
    return value


def collect(found, params):
    """Each point's frequency, periods and currents from a run's figures, with its
    supply and temperature where the bench sets them.

    A missing edge, a ring whose outputs fall out of order, measured periods that
    do not agree within 0.5 %, a tmax over TSHARE of a measured period, or a supply
    or temperature that ngspice reports other than the bench's fails.
    """
    shares, count, measured = params["shares"], params["settle"], params["measured"]
    supplies, temps = params.get("supplies"), params.get("temps")
    edges = count + measured + 1
    printed = _figure(found, "edges")
    if printed != edges:
        raise BenchError(f"the deck counted {printed:g} edges, the bench asks for {edges}")
    points = []
    for k, share in enumerate(shares, 1):
        label = f"point {k} (VCON {share:g} VDD" + (f", {supplies[k - 1]:g} V" if supplies else "") \
            + (f", {temps[k - 1]:g} C" if temps else "") + ")"
        try:
            times = [_figure(found, f"edge_{k}_{j}") for j in range(1, edges + 1)]
            periods = [(b - a) * 1e3 for a, b in zip(times, times[1:])]
            result = settle.settle(periods, count, measured)
            for j in range(count + 1, edges):
                falls = {ring: _figure(found, f"fall_{k}_{j}_ring{ring}") for ring in FALL_ORDER}
                if not ordered((times[j - 1], times[j]), falls):
                    raise BenchError(f"the ring's outputs do not fall in the order "
                                     f"{', '.join(map(str, FALL_ORDER))} after edge {j}")
            tmax_us = _figure(found, f"tmax_{k}_us")
            shortest = min(periods[-measured:])
            if tmax_us * 1e-3 > TSHARE * shortest:
                raise BenchError(f"tmax {tmax_us:g} us is over {TSHARE * 100:g} % of the period "
                                 f"{shortest:g} ms")
            point = {"share": share, "vcon_v": _figure(found, f"vcon_{k}_v"),
                     "period_ms": result["period"], "periods_ms": periods,
                     "freq_hz": 1e3 / result["period"], "tmax_us": tmax_us,
                     "iavg_na": _figure(found, f"iavg_{k}_na"), "ipeak_na": _figure(found, f"ipeak_{k}_na")}
            if supplies:
                point["vdd_v"] = _applied(found, f"vdd_{k}_v", supplies[k - 1], "V")
            if temps:
                point["temp_c"] = _applied(found, f"temp_{k}_c", temps[k - 1], "C")
            points.append(point)
        except (BenchError, ValueError) as error:
            raise BenchError(f"{label}: {error}") from error
    return points


def sweep_figures(points, vdd, shares):
    """Linear fit over the sweep's points, one at each share of VDD, and the measured
    frequency at 0.5 VDD."""
    vdd = compare.positive("the supply", vdd, "number of V")
    if len(points) != len(shares):
        raise BenchError(f"{len(points)} points for {len(shares)} VCON shares")
    for share in shares:
        found = [point for point in points if math.isclose(point["vcon_v"], share * vdd, rel_tol=1e-6)]
        if len(found) != 1:
            raise BenchError(f"{len(found) or 'no'} point{'s' if found else ''} at VCON {share * vdd:g} V, "
                             "where the sweep needs one")
    line = fit.linear([point["vcon_v"] for point in points], [point["freq_hz"] for point in points],
                      0.5 * vdd)
    centre = [point for point in points if math.isclose(point["vcon_v"], 0.5 * vdd, rel_tol=1e-6)]
    if len(centre) != 1:
        raise BenchError(f"the sweep has no point at VCON {0.5 * vdd:g} V")
    return {"r2": line["r2"], "gain_pct_per_v": line["gain_pct_per_v"], "fcenter_hz": centre[0]["freq_hz"],
            "slope_hz_per_v": line["slope"]}


def _frequencies(points, key, unit):
    """(condition, frequency) of each point, refusing a repeat or a frequency that is not positive."""
    found = []
    for index, point in enumerate(points, 1):
        value = point.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"point {index} has no {unit} to go by: {value!r}")
        frequency = compare.positive(f"the frequency at {value:g} {unit}", point.get("freq_hz"), "number of Hz")
        if any(math.isclose(value, other, rel_tol=0, abs_tol=1e-6) for other, _ in found):
            raise BenchError(f"two points at {value:g} {unit}")
        found.append((value, frequency))
    return found


def _frequency_at(found, value, unit, figure):
    for other, frequency in found:
        if math.isclose(value, other, rel_tol=0, abs_tol=1e-6):
            return frequency
    shown = ", ".join(f"{other:g}" for other, _ in found) or "none"
    raise BenchError(f"{figure} needs a point at {value:g} {unit}, and the points are at {shown} {unit}")


def supply_figures(points, vdd):
    """Supply sensitivity in %/V at a supply, from the points at it and SUPPLY_STEP either side."""
    vdd = compare.positive("the supply", vdd, "number of V")
    found = _frequencies(points, "vdd_v", "V")
    low, centre, high = (_frequency_at(found, vdd + step, "V", "the supply sensitivity")
                         for step in (-SUPPLY_STEP, 0, SUPPLY_STEP))
    return {"sens_pct_per_v": (high - low) / (2 * SUPPLY_STEP) / centre * 100}


def temp_figures(points):
    """Temperature drift in %/C between the cold and hot points, against the one at 27 C."""
    found = _frequencies(points, "temp_c", "C")
    cold, room, hot = (_frequency_at(found, temp, "C", "the temperature drift") for temp in DRIFT_TEMPS)
    return {"drift_pct_per_c": (hot - cold) / (DRIFT_TEMPS[2] - DRIFT_TEMPS[0]) / room * 100}


def timestep_change(period_ms, halved_ms):
    """Change of the period when tmax is halved, against the limit of TIMESTEP_LIMIT."""
    change = compare.change(period_ms, halved_ms)
    return change, change < TIMESTEP_LIMIT


def repeats(periods_ms):
    """Whether consecutive periods of one run agree within REPEAT_LIMIT, each against the one before."""
    values = [compare.positive(f"period {k}", value) for k, value in enumerate(periods_ms, 1)]
    if len(values) < 2:
        raise ValueError(f"repeatability needs two periods or more, got {len(values)}")
    return all(compare.within(a, b, REPEAT_LIMIT) for a, b in zip(values, values[1:]))


def run(bench, process, temp, vdd, header, netlist, folder, seed=None, tmax_scale=1.0, matrix=None):
    """Run one bench in a folder of its own and return its points.

    A run whose operating point came from ngspice's transient fallback fails, as the
    ring bench's does, because the ring then did not start from the .ic lines.
    """
    params = bench_params(BENCHES[bench])
    points = timing(process, temp, vdd, params["shares"], mismatch=seed is not None,
                    supplies=params.get("supplies"), temps=params.get("temps"))
    for point in points:
        point["tmax"] *= compare.positive("tmax_scale", tmax_scale)
    found = spice.run(deck(BENCHES[bench], header, netlist, points), folder, bench, matrix=matrix)
    ring.refuse_fallback((pathlib.Path(folder) / f"{bench}.out").read_text(), bench)
    return collect(found, params)


def run_condition(bench, condition, folder, seed=None, tmax_scale=1.0, netlist=SCHEMATIC, matrix=None, **override):
    """Run a bench at a named condition outside signoff, on the committed schematic unless
    another netlist is given."""
    process, temp, vdd = MODELLED[condition]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(process, temp, vdd, seed=seed, **override))
    return run(bench, process, temp, vdd, header, netlist, folder, seed, tmax_scale, matrix)


def _environment(environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: no {', '.join(missing)}")
    try:
        temp, vdd = float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise BenchError(f"garbled SIGNOFF_TEMP or SIGNOFF_VDD: {error}") from error
    return {"corner": environ["SIGNOFF_CORNER"], "process": environ["SIGNOFF_PROCESS"], "temp": temp,
            "vdd": vdd, "seed": environ.get("SIGNOFF_SEED") or None, "folder": environ["SIGNOFF_DIR"],
            "header": environ["SIGNOFF_HEADER"], "netlist": environ["SIGNOFF_NETLIST"]}


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.vco",
                                     description="run a VCO bench under signoff and print its figures")
    parser.add_argument("bench", choices=list(BENCHES))
    options = parser.parse_args(argv)
    try:
        run_at = _environment(os.environ if environ is None else environ)
        label = f"{options.bench} {run_at['corner']}, {run_at['vdd']:g} V, {run_at['temp']:g} C" + (
            f", seed {run_at['seed']}" if run_at["seed"] else "")
        print(f"vco: {label}: running", file=sys.stderr, flush=True)
        points = run(options.bench, run_at["process"], run_at["temp"], run_at["vdd"], run_at["header"],
                     run_at["netlist"], run_at["folder"], run_at["seed"])
    except (BenchError, ValueError, spice.SimulationError, period.ModelError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1

    for point in points:
        shown = ", ".join(f"{value:.3f}" for value in point["periods_ms"])
        where = "".join(f", {point[key]:g} {unit}" for key, unit in (("vdd_v", "V"), ("temp_c", "C")) if key in point)
        print(f"vco: VCON {point['vcon_v']:.3f} V{where}: periods {shown} ms", file=sys.stderr)
        print(f"freq_hz = {point['freq_hz']:.6g}")
        if options.bench == "sweep":
            print(f"iavg_na = {point['iavg_na']:.6g}")
            print(f"ipeak_na = {point['ipeak_na']:.6g}")
    if options.bench == "sweep":
        try:
            figures = sweep_figures(points, run_at["vdd"], [point["share"] for point in points])
        except ValueError as error:
            print(f"vco: {error}", file=sys.stderr)
            return 1
        for name in ("r2", "gain_pct_per_v", "fcenter_hz"):
            print(f"{name} = {figures[name]:.6g}")
    if options.bench in ("supply", "temp"):
        try:
            figures = supply_figures(points, run_at["vdd"]) if options.bench == "supply" else temp_figures(points)
        except ValueError as error:
            print(f"vco: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
