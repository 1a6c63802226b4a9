# Current budget of the delay element

import argparse
import itertools
import pathlib
import re
import sys
from dataclasses import dataclass

from .. import spice
from ..blocks import delay_stage
from . import compare
from .stage import CONDITIONS

DECK = spice.ROOT / "benches" / "budget.sp"
MARGIN = 3
WORKERS = 3
MARKER = re.compile(r"^\* figures (\w+)[ \t]*$", re.MULTILINE)

STATES = ("sink_high", "sink_upper", "sink_lower", "reset", "trip", "thyristor",
          "output_low", "output_high")

# node figure: ngspice vector
NODES = {"n2": "xdut.n2", "s2": "xdut.s2", "out": "out", "vbn": "vbn", "vbp": "vbp"}

# state: the side of half VDD that N2 must be on
# The sink states are left out, because neither the sink nor the reset pfet sees N2
# and N1 at a third of 0.9 V is already past the trip.
N2_SIDE = {"reset": "high", "output_low": "high", "output_high": "low"}


@dataclass(frozen=True)
class Row:
    starving: str
    opponents: tuple
    states: tuple
    faces: str


ROWS = (
    Row("sink", ("reset_p",), ("sink_high", "sink_upper", "sink_lower"), "reset_p off"),
    Row("reset_p_limit", ("sink", "thyristor_n"), ("reset",), "sink + thyristor_n, fired"),
    Row("trip_n", ("thyristor_p",), ("trip",), "thyristor_p off"),
    Row("thyristor_p_limit", ("trip_n",), ("thyristor",), "trip_n off"),
    Row("output_n_limit", ("output_p",), ("output_low",), "output_p off"),
    Row("output_p_limit", ("output_n",), ("output_high",), "output_n, N2 at race level"),
)

# bias figure: role, state it is read in
BIAS = {"leak reference": ("diode_n", "sink_high"), "VBP branch": ("diode_p", "sink_high")}


def _current(name, value):
    return compare.positive(name, value, "current")


def ratio(starving, faced):
    """Current of the limited device over the current it must overcome."""
    return _current("starving current", starving) / _current("faced current", faced)


def overcomes(starving, faced, margin=MARGIN):
    """Whether the limited device wins with at least the margin."""
    margin = _current("margin", margin)
    return ratio(starving, faced) >= margin


def worst(starving, faced):
    """Least starving current and greatest faced current over the states of a row."""
    if not starving or not faced:
        raise ValueError("a row needs at least one state on each side")
    return min(starving), max(faced)


def devices(sizes, role):
    """Device paths of a role, one per unit; a stack is reached by its drain-side device."""
    if role in delay_stage.STAGE_ROLES:
        instance, kind, entry = "xdut", delay_stage.STAGE_ROLES[role], sizes["stage"][role]
    elif role in delay_stage.BIAS_ROLES:
        instance, kind, entry = "xbias", delay_stage.BIAS_ROLES[role], sizes["bias"][role]
    else:
        raise ValueError(f"no role {role} in the stage or the bias")
    model = delay_stage.MODELS[kind]
    suffix = "_1" if entry.get("stack", 1) > 1 else ""
    return [f"@m.{instance}.x{role}_{unit}{suffix}.m{model}[id]"
            for unit in range(1, entry["units"] + 1)]


def state_roles():
    """Roles whose currents each state must print."""
    roles = {state: [] for state in STATES}
    for row in ROWS:
        for state in row.states:
            for role in (row.starving,) + row.opponents:
                if role not in roles[state]:
                    roles[state].append(role)
    for role, state in BIAS.values():
        if role not in roles[state]:
            roles[state].append(role)
    return roles


def figure_lines(sizes, state, roles, serial):
    """let and echo lines for one state.

    Every vector gets a name of its own, because a let that finds no device leaves
    an old vector of the same name in place and its echo would print a stale value.
    """
    lines = []

    def add(figure, expression):
        vector = f"budget_{next(serial)}"
        lines.append(f"let {vector} = {expression}")
        lines.append(f"echo {state}.{figure} = $&{vector}")

    for role in roles:
        for unit, path in enumerate(devices(sizes, role), start=1):
            add(f"i_{role}_{unit}", path)
    for node, vector in NODES.items():
        add(f"v_{node}", f"v({vector})")
    return "\n".join(lines)


def deck(sizes, condition):
    process, temp, vdd = CONDITIONS[condition]
    body = DECK.read_text().split("\n", 1)[1]

    # check the markers against the states, because a lost one would drop a row
    found = MARKER.findall(body)
    if sorted(found) != sorted(STATES):
        raise ValueError(f"{DECK}: figures lines {', '.join(found)} do not match the states "
                         f"{', '.join(STATES)}")

    roles = state_roles()
    serial = itertools.count(1)
    body = MARKER.sub(lambda match: figure_lines(sizes, match.group(1), roles[match.group(1)], serial),
                      body)
    return "\n".join([f"delay element budget, {condition}",
                      spice.header(process, temp, vdd).rstrip(),
                      "\n".join(s.text() for s in delay_stage.subcircuits(sizes)),
                      body])


def _figure(found, condition, key):
    if key not in found:
        raise spice.SimulationError(f"budget {condition}: no {key} in the log")
    return found[key]


def role_current(found, sizes, condition, state, role):
    """Current of a role in one state, summed over its units."""
    units = len(devices(sizes, role))
    return sum(_figure(found, condition, f"{state}.i_{role}_{unit}") for unit in range(1, units + 1))


def check_states(nodes, vdd, condition):
    """N2 must sit on its side of half VDD, or the state is not the one named."""
    for state, side in N2_SIDE.items():
        level = nodes[state]["n2"]
        if (side == "high") != (level > vdd / 2):
            raise spice.SimulationError(
                f"budget {condition}: N2 is at {level:.3f} V in {state}, not {side}")


def collect(found, sizes, condition):
    """Rows as {row: (starving, faced)}, bias currents and node voltages of one run."""
    vdd = CONDITIONS[condition][2]
    nodes = {state: {node: _figure(found, condition, f"{state}.v_{node}") for node in NODES}
             for state in STATES}
    check_states(nodes, vdd, condition)

    rows = {}
    for row in ROWS:
        starving = [role_current(found, sizes, condition, state, row.starving) for state in row.states]
        faced = [sum(role_current(found, sizes, condition, state, role) for role in row.opponents)
                 for state in row.states]
        rows[row.starving] = worst(starving, faced)
    bias = {name: role_current(found, sizes, condition, state, role)
            for name, (role, state) in BIAS.items()}
    return {"rows": rows, "bias": bias, "nodes": nodes}


def run(sizes=None, conditions=None, folder=None, workers=None):
    sizes = sizes or delay_stage.load()
    conditions = conditions or list(CONDITIONS)
    folder = pathlib.Path(folder or spice.RUNS / "budget")
    jobs = [(deck(sizes, condition), folder / condition) for condition in conditions]
    found = spice.run_many(jobs, workers=workers or min(WORKERS, len(jobs)), label="budget")
    results = {}
    for condition, figures in zip(conditions, found):
        if isinstance(figures, Exception):
            results[condition] = figures
            continue
        try:
            results[condition] = collect(figures, sizes, condition)
        except (spice.SimulationError, ValueError) as error:
            results[condition] = error
    return results


def shortfalls(results, margin=MARGIN):
    """Messages for every failed run and every row under the margin."""
    messages = []
    for condition, result in results.items():
        if isinstance(result, Exception):
            messages.append(f"{condition} failed: {result}")
            continue
        for row in ROWS:
            starving, faced = result["rows"][row.starving]
            try:
                if overcomes(starving, faced, margin):
                    continue
                detail = f"ratio {ratio(starving, faced):.3g}"
            except ValueError as error:
                detail = str(error)
            messages.append(f"{row.starving} at {condition} is under the margin of {margin:g}: {detail} "
                            f"({starving * 1e12:.4g} pA against {faced * 1e12:.4g} pA of {row.faces})")
    return messages


def _ratio_cell(starving, faced, margin):
    try:
        value = ratio(starving, faced)
    except ValueError:
        return "invalid"
    return f"{value:.3g}" + ("" if value >= margin else " (under)")


def report(results, margin=MARGIN):
    conditions = list(results)
    lines = ["| Starving device | Faces | " + " | ".join(conditions) + " |",
             "|---|---|" + "---|" * len(conditions)]
    for row in ROWS:
        cells = []
        for condition in conditions:
            result = results[condition]
            cells.append("failed" if isinstance(result, Exception)
                         else _ratio_cell(*result["rows"][row.starving], margin))
        lines.append(f"| {row.starving} | {row.faces} | " + " | ".join(cells) + " |")
    for name, (role, _) in BIAS.items():
        cells = ["failed" if isinstance(results[condition], Exception)
                 else f"{results[condition]['bias'][name] * 1e12:.3g}" for condition in conditions]
        lines.append(f"| {name} (pA) | {role} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatchcells.bench.budget")
    parser.add_argument("conditions", nargs="*", choices=[[]] + list(CONDITIONS),
                        help="conditions to run (default: all seven)")
    parser.add_argument("--sizes", default=str(delay_stage.SIZES), help="sizes file")
    parser.add_argument("--folder", default=str(spice.RUNS / "budget"), help="run folder")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes at once")
    options = parser.parse_args(argv)
    conditions = options.conditions or list(CONDITIONS)
    print(f"budget: {len(conditions)} runs, {options.workers} at a time", file=sys.stderr, flush=True)
    try:
        sizes = delay_stage.load(options.sizes)
        results = run(sizes, conditions, options.folder, options.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    print(f"Ratio of each limited device's current to the current it must overcome "
          f"(margin {MARGIN:g}), and the bias branch currents\n")
    print(report(results))
    messages = shortfalls(results)
    for message in messages:
        print(f"budget: {message}", file=sys.stderr)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
