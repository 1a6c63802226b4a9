# Model bins of the kit's 1.8 V devices, and a screen of sizes at the corners

import pathlib
import re

from .. import spice

FETS = "continuous/models_fet.spice"
# the kit subcircuit of each device and the binned model that it instantiates
MODELS = {"sky130_fd_pr__nfet_01v8": "nshort_model", "sky130_fd_pr__pfet_01v8": "pshort_model"}
MODEL_LINE = re.compile(r"^\.model\s+(\w+)\.(\d+)\s+[np]mos\b", re.IGNORECASE)
LIMIT = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)")
# the sizes screened at each corner are run with the models' parameter checks on,
# so a size that only ng_nomodcheck lets through is left out too
CHECKED = tuple(line for line in spice.SPICEINIT if "ng_nomodcheck" not in line)
DRAIN = 0.9


class BinError(ValueError):
    pass


def read(path=None):
    """Each binned model's bins as {model: [(lmin, lmax, wmin, wmax) in um]}."""
    path = pathlib.Path(path) if path else spice.pdk() / spice.MODELS / FETS
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BinError(f"can't read the kit's models {path}: {error}") from error
    wanted = set(MODELS.values())
    found, current, limits = {}, None, {}

    def close():
        if current is None:
            return
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise BinError(f"{path}: bin {current[0]}.{current[1]} has no complete lmin, lmax, wmin and wmax")
        found.setdefault(current[0], []).append(
            tuple(limits[name] * 1e6 for name in ("lmin", "lmax", "wmin", "wmax")))

    for line in lines:
        match = MODEL_LINE.match(line)
        if match or not line.startswith("+"):
            close()
            current, limits = None, {}
            if match and match.group(1) in wanted:
                current = (match.group(1), int(match.group(2)))
            continue
        if current is not None:
            for name, value in LIMIT.findall(line):
                limits[name] = float(value)
    close()
    missing = wanted - set(found)
    if missing:
        raise BinError(f"{path}: no bins of {', '.join(sorted(missing))}")
    return found


def bin_of(bins, device, w, l):
    """Index of the one bin of a device that holds a size in um; none or two fail."""
    if device not in MODELS:
        raise BinError(f"no binned model for {device}; known: {', '.join(MODELS)}")
    # ngspice takes a bin for lmin <= l < lmax and wmin <= w < wmax
    held = [index for index, (lmin, lmax, wmin, wmax) in enumerate(bins[MODELS[device]])
            if lmin - 1e-9 <= l < lmax - 1e-9 and wmin - 1e-9 <= w < wmax - 1e-9]
    if len(held) != 1:
        raise BinError(f"{device} {w:g}/{l:g} um lies in {len(held) or 'no'} bins of {MODELS[device]}")
    return held[0]


def deck(sizes, process):
    """An operating point of each (device, w, l) at full gate drive, at one corner."""
    lines = [f"model screen, {process}", spice.header(process).rstrip(), "VDD vdd 0 {vdd}"]
    for index, (device, w, l) in enumerate(sizes, start=1):
        gate, source = ("vdd", "0") if "nfet" in device else ("0", "vdd")
        lines.append(f"VD{index} d{index} 0 {DRAIN:g}")
        lines.append(f"XM{index} d{index} {gate} {source} {source} {device} w={w:g} l={l:g}")
    lines += [".control", "op"]
    for index, _ in enumerate(sizes, start=1):
        lines.append(f"echo id_{index} = $&i(vd{index})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def screen(sizes, folder, corners=spice.CORNERS, workers=None):
    """The sizes that run at every corner with the models' checks on, and a reason for
    each one left out.

    Each corner runs every size in one deck; a corner that fails runs each size
    alone, to find the ones that the models refuse.
    """
    sizes = sorted(set(sizes))
    folder = pathlib.Path(folder)
    refused = {}
    jobs = [(deck(sizes, corner), folder / corner) for corner in corners]
    for corner, found in zip(corners, spice.run_many(jobs, workers, "model screen", CHECKED)):
        if not isinstance(found, Exception) and all(f"id_{k}" in found for k in range(1, len(sizes) + 1)):
            continue
        alone = [(deck([size], corner), folder / corner / f"size{k}") for k, size in enumerate(sizes, 1)]
        for size, item in zip(sizes, spice.run_many(alone, workers, "model screen", CHECKED)):
            if isinstance(item, Exception) or "id_1" not in item:
                refused.setdefault(size, f"{corner}: {item if isinstance(item, Exception) else 'no current'}")
    return [size for size in sizes if size not in refused], refused
