# Device fits of the hand model

import argparse
import math
import pathlib
import re
import sys
import tomllib

import numpy
from scipy import optimize

from .. import conditions, spice
from ..blocks import delay_stage

DECK = spice.ROOT / "benches" / "devices.sp"
FITS = pathlib.Path(__file__).resolve().with_name("fits.toml")
RUNS = spice.ROOT / "build" / "runs" / "fits"

# k/q in V/K
THERMAL = 8.617333262e-5
HEADER = ("v-sweep", "vg", "vs", "vb", "id", "isource")

# name: kind, the role whose size is swept, the deck's device lines, sweep file
DEVICES = {
    "off_n": ("nfet", ("bias", "leak_n"), ("XOFFN",), "off_n.dat"),
    "off_p": ("pfet", ("bias", "leak_p"), ("XOFFP",), "off_p.dat"),
    "n": ("nfet", ("bias", "diode_n"), ("XN",), "n.dat"),
    "p": ("pfet", ("bias", "diode_p"), ("XP",), "p.dat"),
    "stack": ("nfet", ("stage", "trip_n"), ("XST1", "XST2"), "stack.dat"),
    "out_n": ("nfet", ("stage", "output_n"), ("XON1", "XON2"), "out_n.dat"),
}

# log10 I_S, n, DIBL, Early term, body effect, log10 GIDL scale, GIDL field, GIDL onset,
# log10 junction leakage and its rise with reverse voltage
NAMES = ("log_is", "n", "dibl", "early", "body", "log_gidl", "gidl_field", "gidl_onset", "log_junction",
         "junction_slope")
LOWER = {"log_is": -30.0, "n": 1.0, "dibl": 0.0, "early": 0.0, "body": 0.0, "log_gidl": -30.0,
         "gidl_field": 0.05, "log_junction": -30.0, "junction_slope": 0.0}
UPPER = {"log_is": 0.0, "n": 3.0, "dibl": 0.5, "early": 5.0, "body": 1.0, "log_gidl": -6.0,
         "gidl_field": 100.0, "log_junction": -9.0, "junction_slope": 10.0}
# a term that a sweep can't see is held off: no body effect where the body sits on
# the source, and no GIDL in the nfets, for which the kit's model reports none (igidl)
HELD = {"body": 0.0, "log_gidl": -40.0, "gidl_field": 1.0, "gidl_onset": 0.0}
CHANNEL = ("log_is", "n", "dibl", "early")
JUNCTION = ("log_junction", "junction_slope")
FREE = {
    "off_n": CHANNEL + ("body",) + JUNCTION,
    "off_p": CHANNEL + ("log_gidl", "gidl_field") + JUNCTION,
    "n": CHANNEL + JUNCTION,
    "p": CHANNEL + ("log_gidl", "gidl_field") + JUNCTION,
    "stack": CHANNEL + ("body",) + JUNCTION,
    "out_n": CHANNEL + ("body",) + JUNCTION,
}


class FitError(ValueError):
    pass


def thermal_voltage(temp):
    return THERMAL * (temp + 273.15)


def read_sweep(path):
    """Rows of a sweep file as an array of (vd, vg, vs, vb, id, isource); anything else fails."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"no sweep file {path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if tuple(words) == HEADER:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(HEADER) or not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: not a row of {len(HEADER)} numbers: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise FitError(f"{path}: no rows")
    return numpy.array(rows)


def terminals(kind, rows):
    """Gate, drain and body voltages against the source, and the drain and the source
    against the gate and the body, of every row of a sweep."""
    return bias_of(kind, rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3])


def bias_of(kind, vd, vg, vs, vb):
    """The equation's voltages at node voltages (numbers or arrays), each taken positive
    in the sense that turns the device on or reverse-biases its junction (a pfet's are
    turned round)."""
    sign = 1.0 if kind == "nfet" else -1.0
    return {"vgs": sign * (vg - vs), "vds": sign * (vd - vs), "vbs": sign * (vb - vs),
            "vdg": sign * (vd - vg), "vdb": sign * (vd - vb), "vsb": sign * (vs - vb)}


def parts(values, bias, vth, temp):
    """Channel, GIDL, drain junction and source junction currents of the fitted equation.

    The channel follows the reference paper's subthreshold equation, with the
    drain's term as an exponent (DIBL) and a linear factor. The gate-induced
    drain leakage adds a term in the drain-to-gate voltage, and each junction a
    reverse current that rises with its voltage. GIDL and junctions flow to the body.
    """
    log_is, n, dibl, early, body, log_gidl, field, onset, log_junction, slope = values
    thermal = thermal_voltage(temp)
    swing = n * thermal * math.log(10)
    vgs, vds, vbs, vdg, vdb, vsb = (bias[name] for name in ("vgs", "vds", "vbs", "vdg", "vdb", "vsb"))
    channel = 10 ** (log_is + (vgs - vth + dibl * vds + body * vbs) / swing) \
        * (1 + early * vds) * (1 - numpy.exp(-vds / thermal))
    over = numpy.maximum(vdg - onset, 1e-9)
    gidl = 10 ** log_gidl * over * numpy.exp(-field / over) * (vdg > onset)

    def junction(reverse):
        reverse = numpy.maximum(reverse, 0)
        return 10 ** log_junction * (1 - numpy.exp(-reverse / thermal)) * (1 + slope * reverse)

    return channel, gidl, junction(vdb), junction(vsb)


def current(values, bias, vth, temp):
    """Current into the drain: channel, GIDL and the drain junction."""
    channel, gidl, drain, _ = parts(values, bias, vth, temp)
    return channel + gidl + drain


def source_current(values, bias, vth, temp):
    """Current out of the source: the channel less the source junction's."""
    channel, _, _, source = parts(values, bias, vth, temp)
    return channel - source


def _start(bias, measured, vth, temp):
    """A first guess: n of 1.3, and I_S from the median point."""
    n = 1.3
    swing = n * thermal_voltage(temp) * math.log(10)
    log_is = float(numpy.median(numpy.log10(measured) - (bias["vgs"] - vth) / swing))
    log_is = min(max(log_is, LOWER["log_is"] + 1), UPPER["log_is"] - 1)
    return {"log_is": log_is, "n": n, "dibl": 0.01, "early": 0.3, "body": 0.2, "log_gidl": -12.0,
            "gidl_field": 10.0, "log_junction": -15.0, "junction_slope": 0.1}


def fit_device(kind, rows, vth, temp, free, evaluations=20000):
    """Fit the equation's free terms to the drain and source currents of a sweep.

    The drain current is fitted by its ratio and the source current by its error
    over the drain current, since the source junction can outweigh the channel
    and turn it round. Returns every parameter and the largest relative residual.
    """
    rows = numpy.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(HEADER) or len(rows) < len(free) + 1:
        raise FitError(f"a fit needs at least {len(free) + 1} rows of {len(HEADER)} numbers")
    unknown = set(free) - set(LOWER)
    if unknown:
        raise FitError(f"no such fitted term: {', '.join(sorted(unknown))}")
    drain, source = rows[:, 4], rows[:, 5]
    if not numpy.all(drain > 0):
        raise FitError("every swept drain current must be positive")
    bias = terminals(kind, rows)
    if not numpy.all(bias["vds"] > 0):
        raise FitError("every swept drain voltage must lie above the source")
    guess = _start(bias, drain, vth, temp)

    def full(values):
        merged = dict(HELD, **dict(zip(free, values)))
        return [merged[name] for name in NAMES]

    def residuals(values):
        values = full(values)
        return numpy.concatenate([numpy.log(current(values, bias, vth, temp) / drain),
                                  (source_current(values, bias, vth, temp) - source) / drain])

    try:
        result = optimize.least_squares(residuals, [guess[name] for name in free],
                                        bounds=([LOWER[name] for name in free], [UPPER[name] for name in free]),
                                        x_scale=1.0, max_nfev=evaluations, method="trf")
    except (ValueError, FloatingPointError) as error:
        raise FitError(f"the fit failed: {error}") from error
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")
    values = full(result.x)
    worst = float(max(numpy.max(numpy.abs(current(values, bias, vth, temp) / drain - 1)),
                      numpy.max(numpy.abs(source_current(values, bias, vth, temp) - source) / drain)))
    if not math.isfinite(worst):
        raise FitError("the fit gives a current that is not finite")
    return dict(zip(NAMES, (float(value) for value in values))), worst


def sweep_deck(sizes, process, temp, vdd):
    """The device sweep deck at one condition, with the drawn size of every swept role
    written as plain numbers into its device lines."""
    body = DECK.read_text().split("\n", 1)[1]
    for name, (kind, (section, role), lines, _) in DEVICES.items():
        entry = sizes[section][role]
        for line in lines:
            body, count = re.subn(rf"^({line} .*) w=\S+ l=\S+$", rf"\g<1> w={entry['w']:g} l={entry['l']:g}",
                                  body, count=1, flags=re.MULTILINE)
            if count != 1:
                raise FitError(f"{DECK}: no device line {line} with w= and l= at its end")
    return "\n".join([f"device sweeps, {process}, {temp:g} C, {vdd:g} V",
                      spice.header(process, temp, vdd).rstrip(), body])


def run_sweeps(names, sizes=None, folder=None, workers=None):
    """Run the sweep deck at each named condition; returns {name: (folder, figures) or error}."""
    sizes = sizes or delay_stage.load()
    folder = pathlib.Path(folder or RUNS)
    jobs = []
    for name in names:
        place = folder / name
        # the deck appends to its sweep files, so old ones must go first
        for old in place.glob("*.dat"):
            old.unlink()
        jobs.append((sweep_deck(sizes, *conditions.lookup(name)), place))
    found = spice.run_many(jobs, workers=workers, label="device sweeps")
    return {name: item if isinstance(item, Exception) else (folder / name, item)
            for name, item in zip(names, found)}


def sweep_range(kind, rows):
    bias = terminals(kind, rows)
    parts = [f"{label} {bias[key].min():.2f} to {bias[key].max():.2f} V"
             for key, label in (("vgs", "VGS"), ("vds", "VDS"), ("vbs", "VBS"))]
    return ", ".join(parts)


def fit_condition(name, place, figures):
    """Every device's fit at one condition, from its sweep files and thresholds."""
    temp = conditions.lookup(name)[1]
    fits = {}
    for device, (kind, _, _, file) in DEVICES.items():
        key = f"vth_{device}"
        if key not in figures:
            raise FitError(f"{name}: no {key} in the sweep log")
        vth = abs(figures[key])
        rows = read_sweep(pathlib.Path(place) / file)
        try:
            values, worst = fit_device(kind, rows, vth, temp, FREE[device])
        except FitError as error:
            raise FitError(f"{name} {device}: {error}") from error
        fits[device] = dict(values, vth0=vth, residual=worst, points=len(rows),
                            range=sweep_range(kind, rows))
        print(f"fits: {name} {device}: {len(rows)} points, largest residual {worst * 100:.1f} %",
              file=sys.stderr, flush=True)
    return fits


def _number(value):
    return f"{value:.6g}"


def toml_text(fits, sizes, command):
    lines = [f"# Generated by {command} from the device sweeps of benches/devices.sp; do not edit.",
             "# Each device: I_S (A) at the kit's vth0 (V) with 50 mV on the drain, the slope factor n,",
             "# the drain terms dibl (V/V) and early (1/V), the body effect (V/V), the GIDL scale (A/V)",
             "# and field (V) from an onset of 0 V, each junction's leakage (A) and its rise (1/V), and",
             "# the largest residual of the fit over the swept points, relative to the drain current."]
    for name, devices in fits.items():
        for device, values in devices.items():
            kind, (section, role), _, _ = DEVICES[device]
            entry = sizes[section][role]
            lines += ["", f"[{name}.{device}]",
                      f'kind = "{kind}"',
                      f"w = {entry['w']:g}",
                      f"l = {entry['l']:g}",
                      f"stack = {entry.get('stack', 1)}",
                      f"i_s = {_number(10 ** values['log_is'])}",
                      f"vth0 = {_number(values['vth0'])}",
                      f"n = {_number(values['n'])}",
                      f"dibl = {_number(values['dibl'])}",
                      f"early = {_number(values['early'])}",
                      f"body = {_number(values['body'])}",
                      f"gidl = {_number(10 ** values['log_gidl'])}",
                      f"gidl_field = {_number(values['gidl_field'])}",
                      f"junction = {_number(10 ** values['log_junction'])}",
                      f"junction_slope = {_number(values['junction_slope'])}",
                      f"residual = {values['residual']:.4f}",
                      f"points = {values['points']}",
                      f'range = "{values["range"]}"']
    return "\n".join(lines) + "\n"


def parameters(entry):
    """The equation's parameter list from one fitted table of fits.toml."""
    try:
        values = {"log_is": math.log10(entry["i_s"]), "n": entry["n"], "dibl": entry["dibl"],
                  "early": entry["early"], "body": entry["body"], "gidl_field": entry["gidl_field"],
                  "gidl_onset": 0.0, "log_junction": math.log10(entry["junction"]),
                  "junction_slope": entry["junction_slope"]}
        values["log_gidl"] = math.log10(entry["gidl"])
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"a fitted device lacks a valid {error}") from error
    return [values[name] for name in NAMES]


def load(path=FITS):
    """The committed fits as {condition: {device: table}}."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"can't read the fits in {path}: {error}") from error
    for name in table:
        conditions.lookup(name)
        missing = set(DEVICES) - set(table[name])
        if missing:
            raise FitError(f"{path}: {name} has no fit of {', '.join(sorted(missing))}")
    return table


def main(argv=None):
    from . import capacitance

    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.model.fit")
    parser.add_argument("conditions", nargs="*", help=f"conditions: {', '.join(conditions.MODELLED)} (default: all)")
    parser.add_argument("--sizes", default=str(delay_stage.SIZES), help="sizes file")
    parser.add_argument("--folder", default=str(RUNS), help="run folder")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: one for each core)")
    parser.add_argument("--fits", default=str(FITS), help="fitted table to write")
    parser.add_argument("--capacitance", default=str(capacitance.TABLE), help="capacitance table to write")
    options = parser.parse_args(argv)
    names = options.conditions or list(conditions.MODELLED)
    try:
        for name in names:
            conditions.lookup(name)
        sizes = delay_stage.load(options.sizes)
        swept = run_sweeps(names, sizes, options.folder, options.workers)
        fits = {}
        for name, item in swept.items():
            if isinstance(item, Exception):
                raise item
            fits[name] = fit_condition(name, *item)
        curves = capacitance.run(names, sizes, pathlib.Path(options.folder) / "capacitance", options.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"fits: {error}", file=sys.stderr)
        return 2
    command = "make fits (python -m abbmatchcells.model.fit)"
    whole = set(names) == set(conditions.MODELLED)
    if whole:
        pathlib.Path(options.fits).write_text(toml_text(fits, sizes, command))
        pathlib.Path(options.capacitance).write_text(capacitance.toml_text(curves, command))
    print(f"| Condition | Device | I_S (A) | vth0 (V) | n | DIBL | Early (1/V) | Body | Largest residual |")
    print("|" + "---|" * 9)
    for name, devices in fits.items():
        for device, values in devices.items():
            print(f"| {name} | {device} | {10 ** values['log_is']:.3e} | {values['vth0']:.3f} | {values['n']:.3f} "
                  f"| {values['dibl']:.4f} | {values['early']:.3f} | {values['body']:.3f} "
                  f"| {values['residual'] * 100:.1f} % |")
    if whole:
        print(f"wrote {options.fits} and {options.capacitance}")
    else:
        print("fits: only some conditions were run, so the tables were not written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
