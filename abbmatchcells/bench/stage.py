# Delay element bench at every corner and stretch condition

import argparse
import csv
import math
import pathlib
import re
import statistics
import sys
import tomllib

from .. import spice
from ..conditions import BENCHED
from ..blocks import delay_stage
from . import fit

DECK = spice.ROOT / "benches" / "stage.sp"
POINTS = 7
FRACTIONS = tuple(round(0.1 + 0.1 * k, 1) for k in range(1, POINTS + 1))

CONDITIONS = BENCHED
VARIANTS = ("nominal", "c1", "c2")
PLATE_NODES = {"VCON": "vcond", "VDD": "vddd", "VSS": "0"}
FIGURES = ("td_ms", "tf_ms", "tmax_us", "td1_ms", "n1_trip_ms", "n2_trip_ms", "n1_trip_v", "n1_fire_v", "cycle_ms",
           "ivdd_na", "ivcon_na", "ibias_na", "ipeak_na")


def tenth(entry):
    """Size of one device with a tenth of a capacitor's gate area, and its exact share."""
    area = entry["w"] * entry["l"] * entry["units"]

    def snap(value):
        return round(round(value / 0.005) * 0.005, 3)

    for w, l in ((snap(area / 10 / entry["l"]), entry["l"]),
                 (entry["w"], snap(area / 10 / entry["w"])),
                 (0.42, snap(area / 10 / 0.42))):
        if w >= 0.42 and l >= 0.15:
            return w, l, w * l / area
    raise ValueError(f"a tenth of {area:g} um2 is under the smallest device")


def _replace(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK}: no line matches {pattern}")
    return text


def deck(sizes, condition, variant, points=None, tshare=None, cells=None, wiring=None, **override):
    """The bench at one condition; cells replaces the schematic's subcircuits, as an
    extracted stage and bias do, and wiring adds capacitance on stage nets."""
    process, temp, vdd = CONDITIONS[condition]
    caps = sizes["capacitor"]
    lines = [f"delay element, {condition}, {variant}",
             spice.header(process, temp, vdd, **override).rstrip()]
    lines.append(cells if cells is not None
                 else "\n".join(s.text() for s in delay_stage.subcircuits(sizes, wiring)))
    if variant != "nominal":
        # with no capacitor of its own, N2 gets a tenth of C1
        entry = caps[variant] if caps[variant]["units"] else caps["c1"]
        w, l, _ = tenth(entry)
        plate = PLATE_NODES[entry["plate"]]
        node = {"c1": "xdut.n1", "c2": "xdut.n2"}[variant]
        lines.append("* a tenth more gate area, wired as the stage's own capacitor")
        lines.append(f"XEXTRA {plate} {node} {plate} {plate if plate != '0' else 'vddd'} "
                     f"sky130_fd_pr__pfet_01v8 w={w:g} l={l:g}")
    body = DECK.read_text().split("\n", 1)[1]
    if points is not None:
        body = _replace(body, r"^(\s*foreach k) [\d ]+$", r"\1 " + " ".join(str(int(k)) for k in points))
    if tshare is not None:
        body = _replace(body, r"^\.param tshare=\S+", f".param tshare={tshare:g}")
    lines.append(body)
    return "\n".join(lines)


def collect(found, condition, variant, points=None):
    """Figures of one run as {figure: [value at each point]}; a missing one fails."""
    table = {}
    for figure in FIGURES:
        values = []
        for k in points or range(1, POINTS + 1):
            key = f"{figure}_p{k}"
            if key not in found:
                raise spice.SimulationError(f"stage {condition} {variant}: no {key} in the log")
            values.append(found[key])
        table[figure] = values
    return table


def run(sizes=None, conditions=None, folder=None, workers=None, **override):
    sizes = sizes or delay_stage.load()
    conditions = conditions or list(CONDITIONS)
    folder = pathlib.Path(folder or spice.RUNS / "stage")
    jobs, keys = [], []
    for condition in conditions:
        for variant in VARIANTS:
            jobs.append((deck(sizes, condition, variant, **override), folder / condition / variant))
            keys.append((condition, variant))
    found = spice.run_many(jobs, workers=workers, label="stage")
    results = {}
    for (condition, variant), figures in zip(keys, found):
        if isinstance(figures, Exception):
            results.setdefault(condition, {})[variant] = figures
            continue
        try:
            results.setdefault(condition, {})[variant] = collect(figures, condition, variant)
        except spice.SimulationError as error:
            results[condition][variant] = error
    return results


def td(condition="tt", point=4, sizes=None, folder=None, tshare=None, **override):
    """Td in ms of one stage at one condition and VCON point, with optional settings."""
    sizes = sizes or delay_stage.load()
    folder = pathlib.Path(folder or spice.RUNS / "td" / condition)
    found = spice.run(deck(sizes, condition, "nominal", points=[point], tshare=tshare, **override), folder)
    return collect(found, condition, "nominal", points=[point])["td_ms"][0]


def sensitivity(nominal, larger):
    """Change of Td in percent for the larger capacitor."""
    if not nominal > 0 or not larger > 0:
        raise ValueError(f"Td must be positive; got {nominal} and {larger}")
    return (larger / nominal - 1) * 100


def first_node(n1_ms, n2_ms):
    """The node that moved 100 mV from its reset level first."""
    if not n1_ms > 0 or not n2_ms > 0:
        raise ValueError(f"trip times must be positive; got {n1_ms} and {n2_ms}")
    if n1_ms == n2_ms:
        raise ValueError(f"N1 and N2 moved at the same time, {n1_ms} ms")
    return "N1" if n1_ms < n2_ms else "N2"


def limits():
    """The binding limits that a stage's implied ring figures are held to."""
    path = spice.ROOT / "signoff" / "abbmatchcells.limits.toml"
    rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
    try:
        return {"r2": rows["frequency_linearity"]["min"], "gain": rows["tuning_gain"]["min"],
                "current": rows["supply_current"]["max"]}
    except KeyError as error:
        raise ValueError(f"{path}: no limit for {error}") from error


def delays(table):
    """Each point's Td + Tf in ms, the delay of one stage in a ring period."""
    return [td + tf for td, tf in zip(table["td_ms"], table["tf_ms"])]


def ring_current(nominal):
    """The ring's supply current in nA that each point implies: the bias and three
    stages' VDD and VCON currents."""
    return [bias + 3 * (vdd + abs(vcon)) for bias, vdd, vcon
            in zip(nominal["ibias_na"], nominal["ivdd_na"], nominal["ivcon_na"])]


def summary(condition, variants):
    """One condition's decision figures: first node, margins and the implied ring."""
    nominal = variants["nominal"]
    vdd = CONDITIONS[condition][2]
    vcon = [fraction * vdd for fraction in FRACTIONS]
    first = {first_node(a, b) for a, b in zip(nominal["n1_trip_ms"], nominal["n2_trip_ms"])}
    ratio = min(b / a for a, b in zip(nominal["n1_trip_ms"], nominal["n2_trip_ms"]))
    c1 = [sensitivity(a, b) for a, b in zip(nominal["td_ms"], variants["c1"]["td_ms"])]
    c2 = [sensitivity(a, b) for a, b in zip(nominal["td_ms"], variants["c2"]["td_ms"])]
    ring = fit.ring(delays(nominal), vcon, 0.5 * vdd)
    current = ring_current(nominal)
    return {"first": "/".join(sorted(first)), "time_ratio": ratio,
            "c1": (min(c1), max(c1)), "c2": (min(c2), max(c2)),
            "period_ms": 3 * delays(nominal)[FRACTIONS.index(0.5)],
            "r2": ring["r2"], "gain": ring["gain_pct_per_v"], "fcentre": ring["fcentre"],
            "current": max(current), "peak": max(nominal["ipeak_na"])}


def report(results):
    points = ["| Condition | VCON/VDD | Td (ms) | Tf (ms) | First | N1 at N2's move (V) | dTd, C1 +10 % (%) "
              "| dTd, N2 +10 % (%) | I VDD (nA) | I VCON (nA) | I bias (nA) | Peak (nA) |",
              "|" + "---|" * 12]
    rings = ["| Condition | First | Time ratio | dTd, C1 (%) | dTd, N2 (%) | Period at 0.5 VDD (ms) "
             "| R2 | Gain (%/V) | Ring current (nA) | Peak (nA) | Misses |",
             "|" + "---|" * 11]
    bound = limits()
    for condition, variants in results.items():
        failed = [f"{v}: {r}" for v, r in variants.items() if isinstance(r, Exception)]
        if failed:
            points.append(f"| {condition} | failed: {'; '.join(failed)} |")
            rings.append(f"| {condition} | failed |")
            continue
        nominal = variants["nominal"]
        for k, fraction in enumerate(FRACTIONS):
            cells = [condition, f"{fraction:.1f}", f"{nominal['td_ms'][k]:.2f}", f"{nominal['tf_ms'][k]:.3f}",
                     first_node(nominal["n1_trip_ms"][k], nominal["n2_trip_ms"][k]),
                     f"{nominal['n1_trip_v'][k]:.3f}"]
            cells += [f"{sensitivity(nominal['td_ms'][k], variants[v]['td_ms'][k]):+.2f}" for v in ("c1", "c2")]
            cells += [f"{nominal[name][k]:.4f}" for name in ("ivdd_na", "ivcon_na", "ibias_na")]
            cells.append(f"{nominal['ipeak_na'][k]:.2f}")
            points.append("| " + " | ".join(cells) + " |")
        figures = summary(condition, variants)
        misses = [name for name, missed in (("linearity", figures["r2"] < bound["r2"]),
                                            ("gain", figures["gain"] < bound["gain"]),
                                            ("current", figures["current"] > bound["current"])) if missed]
        rings.append("| " + " | ".join([
            condition, figures["first"], f"{figures['time_ratio']:.1f}",
            f"{figures['c1'][0]:.1f} to {figures['c1'][1]:.1f}",
            f"{figures['c2'][0]:.1f} to {figures['c2'][1]:.1f}", f"{figures['period_ms']:.1f}",
            f"{figures['r2']:.4f}", f"{figures['gain']:.1f}", f"{figures['current']:.4f}",
            f"{figures['peak']:.2f}", ", ".join(misses) or "none"]) + " |")
    return "\n".join(points) + "\n\n" + "\n".join(rings)


# Extracted stage and bias against the schematic

EXTRACTED_CELLS = ("delay_bias", "delay_stage")

# The extracted stage's sub-ohm wiring resistors carry the VCON source's branch
# current, which can't settle to 1e-17 A, so its transient stops with a timestep
# too small. Both netlists run one decade looser, which moved the schematic's Td at
# tt and 0.5 VDD by 0.3 %.
EXTRACTED_OPTIONS = {"abstol": "1e-16", "chgtol": "1e-19"}


def read_extracted(folder):
    """The extracted bias and stage subcircuits from signoff extract, as one text."""
    texts = []
    for name in EXTRACTED_CELLS:
        path = pathlib.Path(folder) / f"{name}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise ValueError(f"no extracted {name}: {error}; run signoff extract first") from error
        start = re.search(rf"^\.subckt {name}\b", text, flags=re.MULTILINE | re.IGNORECASE)
        if not start:
            raise ValueError(f"{path} holds no .subckt {name}")
        if not re.search(r"^\.ends\b", text[start.end():], flags=re.MULTILINE | re.IGNORECASE):
            raise ValueError(f"{path} has no .ends after .subckt {name}; the file is cut short")
        texts.append(text)
    return "\n".join(texts)


WIRED_NETS = delay_stage.WIRED


def net_of(piece):
    """Net of an extracted node: Magic names a wire's pieces NET__place, and a flat
    extraction writes nets in lower case unless they are ports."""
    return piece.split("__")[0].upper()


SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}
_FARADS = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?f?", re.IGNORECASE)


def farads(word):
    """A capacitor's value as SPICE reads it: a number, a scale letter, then an optional F."""
    found = _FARADS.fullmatch(word)
    if not found:
        raise ValueError(f"no value in farads: {word!r}")
    scale = SCALES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def wiring_capacitance(text, net):
    """Extracted capacitance in F from a net's pieces to each other net, largest first."""
    found = {}
    seen = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ValueError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()!r}")
        try:
            value = farads(words[3])
        except ValueError:
            raise ValueError(f"line {number}: no value in farads: {line.strip()!r}") from None
        ends = [net_of(words[1]), net_of(words[2])]
        seen = seen or net.upper() in ends
        if ends.count(net.upper()) != 1:
            continue
        other = ends[1] if ends[0] == net.upper() else ends[0]
        found[other] = found.get(other, 0.0) + value
    if not seen:
        raise ValueError(f"no extracted capacitor touches {net}")
    return dict(sorted(found.items(), key=lambda item: -item[1]))


def wiring_report(text, nets=WIRED_NETS):
    lines = ["| Net | Wiring (fF) | Largest shares (fF) |", "|---|---|---|"]
    for net in nets:
        found = wiring_capacitance(text, net)
        shares = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in list(found.items())[:4])
        lines.append(f"| {net} | {sum(found.values()) * 1e15:.2f} | {shares} |")
    return "\n".join(lines)


def ring_figures(condition, nominal):
    """Td at 0.5 VDD, R2 and gain of the ring that one condition's stage implies."""
    vdd = CONDITIONS[condition][2]
    vcon = [fraction * vdd for fraction in FRACTIONS]
    ring = fit.ring(delays(nominal), vcon, 0.5 * vdd)
    return {"td_ms": nominal["td_ms"][FRACTIONS.index(0.5)], "r2": ring["r2"],
            "gain": ring["gain_pct_per_v"]}


def change(schematic, extracted, figure):
    """Change from the schematic to the extracted stage: R2 as a difference, the rest in percent."""
    for value in (schematic, extracted):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{figure}: no number to compare, got {value!r}")
    if figure == "r2":
        return extracted - schematic
    if schematic == 0:
        raise ValueError(f"{figure}: the schematic's value is zero")
    return (extracted / schematic - 1) * 100


def compare(sizes, folder, conditions=None, runs=None, workers=None):
    """Run the nominal bench on the schematic and the extracted netlists at each condition."""
    cells = read_extracted(folder)
    conditions = conditions or list(CONDITIONS)
    runs = pathlib.Path(runs or spice.RUNS / "stage_extracted")
    jobs, keys = [], []
    for condition in conditions:
        for netlist, text in (("schematic", None), ("extracted", cells)):
            jobs.append((deck(sizes, condition, "nominal", cells=text, **EXTRACTED_OPTIONS),
                         runs / condition / netlist))
            keys.append((condition, netlist))
    found = spice.run_many(jobs, workers=workers, label="stage extracted")
    results = {}
    for (condition, netlist), figures in zip(keys, found):
        if isinstance(figures, Exception):
            results.setdefault(condition, {})[netlist] = figures
            continue
        try:
            table = collect(figures, condition, netlist)
            results.setdefault(condition, {})[netlist] = ring_figures(condition, table)
        except (spice.SimulationError, ValueError) as error:
            results.setdefault(condition, {})[netlist] = error
    return results


def compare_report(results):
    lines = ["| Condition | Td schematic (ms) | Td extracted (ms) | Change (%) | R2 schematic | R2 extracted "
             "| Change | Gain schematic (%/V) | Gain extracted (%/V) | Change (%) |",
             "|" + "---|" * 10]
    for condition, found in results.items():
        failed = [f"{name}: {value}" for name, value in found.items() if isinstance(value, Exception)]
        if failed:
            lines.append(f"| {condition} | failed: {'; '.join(failed)} |" + " |" * 8)
            continue
        cells = [condition]
        for figure, form in (("td_ms", ".3f"), ("r2", ".4f"), ("gain", ".1f")):
            before, after = found["schematic"][figure], found["extracted"][figure]
            step = change(before, after, figure)
            cells += [f"{before:{form}}", f"{after:{form}}", f"{step:+.4f}" if figure == "r2" else f"{step:+.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def mismatch(samples=10, condition="tt", point=4, sizes=None, folder=None, workers=None):
    """Td in ms of one stage at the fixed seeds 1 to samples."""
    sizes = sizes or delay_stage.load()
    folder = pathlib.Path(folder or spice.RUNS / "mismatch")
    jobs = [(deck(sizes, condition, "nominal", points=[point], seed=seed), folder / f"seed{seed}")
            for seed in range(1, samples + 1)]
    values = []
    for seed, found in enumerate(spice.run_many(jobs, workers=workers, label="mismatch"), start=1):
        if isinstance(found, Exception):
            raise found
        values.append(collect(found, f"{condition} seed {seed}", "nominal", points=[point])["td_ms"][0])
    return values


def spread(values):
    """Sample sigma over mean."""
    if len(values) < 2 or not all(value > 0 for value in values):
        raise ValueError(f"a spread needs two or more positive values, got {values}")
    return statistics.stdev(values) / statistics.mean(values)


def write_csv(results, path):
    """Each point's figures and the implied ring frequency, one row per point."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# Generated by python -m abbmatchcells.bench.stage --csv; do not edit."])
        writer.writerow(["condition", "vcon_v", "td_ms", "tf_ms", "ring_hz", "n1_trip_v",
                         "td_c1_ms", "td_n2_ms", "ivdd_na", "ivcon_na", "ibias_na", "ipeak_na"])
        for condition, variants in results.items():
            if any(isinstance(r, Exception) for r in variants.values()):
                continue
            nominal = variants["nominal"]
            vdd = CONDITIONS[condition][2]
            delay = delays(nominal)
            for k, fraction in enumerate(FRACTIONS):
                writer.writerow([condition, f"{fraction * vdd:.3f}", f"{nominal['td_ms'][k]:.4f}",
                                 f"{nominal['tf_ms'][k]:.4f}", f"{1e3 / (3 * delay[k]):.5f}",
                                 f"{nominal['n1_trip_v'][k]:.4f}",
                                 f"{variants['c1']['td_ms'][k]:.4f}", f"{variants['c2']['td_ms'][k]:.4f}"]
                                + [f"{nominal[name][k]:.6f}" for name in ("ivdd_na", "ivcon_na", "ibias_na", "ipeak_na")])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.stage")
    parser.add_argument("conditions", nargs="*", help=f"conditions to run: {', '.join(CONDITIONS)} (default: all)")
    parser.add_argument("--sizes", default=str(delay_stage.SIZES), help="sizes file")
    parser.add_argument("--folder", default=str(spice.RUNS / "stage"), help="run folder")
    parser.add_argument("--workers", type=int, help="ngspice processes at once")
    parser.add_argument("--csv", help="also write each point's figures to this file")
    parser.add_argument("--mismatch", type=int, metavar="SAMPLES",
                        help="run Td at tt, VCON 0.5 VDD, over seeds 1 to SAMPLES instead")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="compare the schematic with the netlists that signoff extract wrote here")
    options = parser.parse_args(argv)
    unknown = [name for name in options.conditions if name not in CONDITIONS]
    if unknown:
        parser.error(f"unknown condition {', '.join(unknown)}; allowed: {', '.join(CONDITIONS)}")
    try:
        sizes = delay_stage.load(options.sizes)
        if options.mismatch:
            values = mismatch(options.mismatch, sizes=sizes, folder=options.folder, workers=options.workers)
            for seed, value in enumerate(values, start=1):
                print(f"| {seed} | {value:.3f} |")
            print(f"Td mean {statistics.mean(values):.3f} ms, sigma/mean {spread(values):.4f} "
                  f"over {len(values)} seeds")
            return 0
        if options.extracted:
            found = compare(sizes, options.extracted, options.conditions or None,
                            pathlib.Path(options.folder).parent / "stage_extracted", options.workers)
            settings = " ".join(f"{name}={value}" for name, value in EXTRACTED_OPTIONS.items())
            print(f"Both netlists ran with {settings}.")
            print(compare_report(found))
            print()
            print(wiring_report((pathlib.Path(options.extracted) / "delay_stage.spice").read_text()))
            failed = [(c, n, r) for c, netlists in found.items() for n, r in netlists.items()
                      if isinstance(r, Exception)]
            for condition, netlist, error in failed:
                print(f"stage: {condition} {netlist} failed: {error}", file=sys.stderr)
            return 1 if failed else 0
        results = run(sizes, options.conditions or None, options.folder, options.workers)
        print(report(results))
        if options.csv:
            write_csv(results, options.csv)
    except (ValueError, spice.SimulationError) as error:
        print(f"stage: {error}", file=sys.stderr)
        return 2
    failed = [(c, v, r) for c, vs in results.items() for v, r in vs.items() if isinstance(r, Exception)]
    for condition, variant, error in failed:
        print(f"stage: {condition} {variant} failed: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
