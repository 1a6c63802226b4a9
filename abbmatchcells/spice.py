# Simulation settings and ngspice runs

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "abbmatchcells.toml"
RUNS = ROOT / "build" / "runs"

CORNERS = ("tt", "ff", "ss", "fs", "sf")

# the same start-up lines as signoff's own runs
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

# Without ngbehavior=hsa ngspice reads the sky130 models differently and goes on
# without a word, so every deck that run() writes stops here without it, also when
# copied away from its start-up file or given a header that signoff wrote.
GUARD = (
    ".control",
    "if $?ngbehavior = 0",
    "  echo error: ngbehavior is not set, and the sky130 models need hsa",
    "  quit 1",
    "end",
    "strcmp different $ngbehavior hsa",
    "if $different <> 0",
    "  echo error: ngbehavior is $ngbehavior and the sky130 models need hsa",
    "  quit 1",
    "end",
    ".endc",
)

MODELS = "libs.tech/combined"
CONTINUOUS = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

# KLU runs a transient on an extracted netlist about three times faster than Sparse and
# is no slower on the schematic. DC sweeps and operating points lean on gmin and source
# stepping, where KLU has been seen to find singular matrices, so they keep Sparse.
SOLVERS = {"transient": "klu", "dc": "sparse"}
SOLVER_NAMES = {"klu": "KLU", "sparse": "SPARSE"}
TRANSIENT = re.compile(r"^\s*\.?tran\s", re.MULTILINE | re.IGNORECASE)
# .include FILE, and .lib FILE SECTION, whose file is read whole; a .lib with one word
# opens a section inside a library file
INCLUDE = re.compile(r"^[ \t]*\.(?:inc(?:lude)?|lib(?=[ \t]+\S+[ \t]+\S))[ \t]+(\"[^\"\n]+\"|'[^'\n]+'|\S+)",
                     re.MULTILINE | re.IGNORECASE)
OWN_SOLVER = re.compile(r"^\s*\.?options?\b[^\n]*\b(klu|sparse)\b", re.MULTILINE | re.IGNORECASE)
SOLVER_USED = re.compile(r"^Using (\S+) .*as Direct Linear Solver", re.MULTILINE)

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(?:error|fatal)\b|\berror:|\bfatal error\b|\bignored!", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def read_rows(path, columns, skip=0):
    """Rows of numbers that wrdata wrote, after skip header lines. A missing file raises
    OSError, and a row without exactly `columns` finite numbers raises ValueError."""
    path = pathlib.Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[skip:], skip + 1):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path.name} line {number}: garbled row {line.strip()!r}")
        rows.append(values)
    return rows


def options(**override):
    """The [spice] options of the project's signoff configuration, as a dict."""
    try:
        text = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"no [spice] options in {CONFIG}: {error}") from error
    values = dict(item.split("=", 1) for item in text.split())
    for name, value in override.items():
        values[name] = str(value)
    return values


def pdk():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / os.environ.get("PDK", "sky130A")
    if not (path / MODELS).is_dir():
        raise SimulationError(f"no sky130 models under {path / MODELS}")
    return path


def header(process="tt", temp=27, vdd=1.8, seed=None, **override):
    """Model, option and parameter lines for one corner, as signoff writes them."""
    if process not in CORNERS:
        raise ValueError(f"process must be one of {', '.join(CORNERS)}, not {process!r}")
    models = pdk() / MODELS
    mismatch = 0 if seed is None else 1
    values = options(**override)
    line = " ".join(f"{name}={value}" for name, value in values.items())
    lines = [f"* {process}, {vdd:g} V, {temp:g} C" + ("" if seed is None else f", seed {seed}"),
             f".param MC_MM_SWITCH={mismatch}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {models / name.format(process=process)}" for name in CONTINUOUS]
    lines += [f".option seed={1 if seed is None else seed} {line}",
              f".temp {temp:g}",
              f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def figures(text):
    """Every 'name = number' line of an ngspice log; the last value of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def included(deck, folder):
    """The project's text that a deck run in folder reads, as (path, text) pairs, the
    deck itself first with path None.

    ngspice 45 looks for the file of a relative .include or .lib first from the folder it
    runs in and then beside the file that names it, and so does this. A .lib's file is
    read whole, not only its section. Files under PDK_ROOT hold the kit's
    models, not analyses, so they are only checked to exist. A file that can't be found
    or read raises SimulationError naming it.
    """
    folder = pathlib.Path(folder).resolve()
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    found, seen = [(None, deck)], set()
    queue = [(folder, deck, "the deck")]
    while queue:
        beside, text, label = queue.pop(0)
        for match in INCLUDE.finditer(text):
            name = os.path.expanduser(match.group(1).strip("\"'"))
            if os.path.isabs(name):
                places = [pathlib.Path(name)]
            else:
                places = list(dict.fromkeys([folder / name, beside / name]))
            path = next((place.resolve() for place in places if place.is_file()), None)
            if path is None:
                raise SimulationError(f"{label} includes {name}, which is not a file "
                                      f"(looked for {', '.join(str(place) for place in places)})")
            if path in seen or path.is_relative_to(kit):
                continue
            seen.add(path)
            try:
                content = path.read_text(errors="replace")
            except OSError as error:
                raise SimulationError(f"{label} includes {path}, which can't be read: {error}") from error
            found.append((path, content))
            queue.append((path.parent, content, str(path)))
    return found


def solver(deck, folder):
    """The matrix solver for a deck run in folder: KLU where it or a file that it
    includes runs a transient, Sparse otherwise.

    A deck or included file that names a solver itself is refused, so that this stays
    the one place that sets it.
    """
    transient = False
    for path, text in included(deck, folder):
        own = OWN_SOLVER.search(text)
        if own:
            where = "the deck" if path is None else str(path)
            raise SimulationError(f"{where} sets the solver itself ({own.group(0).strip()!r}); "
                                  "spice.solver chooses it")
        transient = transient or bool(TRANSIENT.search(text))
    return SOLVERS["transient" if transient else "dc"]


def prepared(deck, chosen):
    """The deck as run() writes it: the solver's .option line and the start-up guard
    after the title."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, f".option {chosen}", *GUARD, body])


def check_solver(log, chosen, label):
    """Fail unless ngspice said it used the chosen solver, and no other."""
    used = set(SOLVER_USED.findall(log))
    if used != {SOLVER_NAMES[chosen]}:
        shown = ", ".join(sorted(used)) or "none"
        raise SimulationError(f"{label}: ngspice used {shown} where the deck asks for {SOLVER_NAMES[chosen]}")


def read_cpu(path):
    """CPU seconds of one run from the NAME.cpu file that run() writes beside its log."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"no CPU time for {path}: {error}") from error
    try:
        seconds = float(text)
    except ValueError:
        seconds = math.nan
    if not math.isfinite(seconds) or seconds < 0:
        raise SimulationError(f"{path}: garbled CPU time {text.strip()!r}")
    return seconds


def folder_cpu(folder):
    """CPU seconds of every run under a folder, from the NAME.cpu files that run() writes."""
    return sum(read_cpu(path) for path in pathlib.Path(folder).rglob("*.cpu"))


def cores():
    """The cores this process may use, which taskset can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


# one ngspice process per core at most, however many threads of this process start runs
_SLOTS = threading.BoundedSemaphore(cores())


def run(deck, folder, name="run", init=SPICEINIT, matrix=None):
    """Run one deck, title line first, in a folder of its own and return its figures.

    init gives the start-up lines, and matrix a solver in place of the one that
    solver() picks, for a comparison of the two. A line that ngspice drops as invalid
    counts as an error, because the run would otherwise go on without that device.
    The run's CPU seconds go into name.cpu beside its log.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    chosen = solver(deck, folder)
    if matrix is not None:
        if matrix not in SOLVER_NAMES:
            raise SimulationError(f"no solver {matrix!r}: the choices are {', '.join(SOLVER_NAMES)}")
        chosen = matrix
    path = folder / f"{name}.sp"
    path.write_text(prepared(deck, chosen))
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")

    # reap the child with wait4, which gives its own CPU time even with other runs going
    with _SLOTS, open(folder / f"{name}.out", "w") as log_file:
        try:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=log_file, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / f"{name}.cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")

    log = (folder / f"{name}.out").read_text(errors="replace")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if process.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {process.returncode}"
        raise SimulationError(f"{folder / name}.sp: {detail}")
    check_solver(log, chosen, f"{folder / name}.sp")
    return figures(log)


def run_many(jobs, workers=None, label="runs", init=SPICEINIT):
    """Run (deck, folder) pairs on separate one-thread ngspice processes.

    Returns the figures in the order of the jobs, or a SimulationError in the
    place of a run that failed.
    """
    jobs = list(jobs)
    workers = workers or max(1, min(len(jobs), cores()))
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, deck, folder, "run", init): index
                   for index, (deck, folder) in enumerate(jobs)}
        done = 0
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except SimulationError as error:
                results[index] = error
            done += 1
            print(f"{label}: {done} of {len(jobs)} done ({jobs[index][1]})", file=sys.stderr, flush=True)
    return results
