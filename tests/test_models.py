# Kit models for every device size of the library cells

import math
import pathlib

import pytest

from abbmatchcells import spice

CELLS = spice.ROOT / "cells"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
UNKNOWN = "sky130_fd_pr__nokit_01v8"

# gate and source/bulk nodes that turn each device fully on
BIAS = {NFET: ("vdd", "0"), PFET: ("0", "vdd")}
DRAIN = 0.9

# A device at full gate drive and half supply carries microamps at any corner,
# so less than this means the model or the bias is wrong
LEAST_CURRENT = 1e-6


def kit_sizes(folder):
    """Distinct (model, w, l) of the kit device lines in a folder of cells."""
    sizes = set()
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            kit = [word for word in words if word.lower().startswith("sky130_fd_pr__")]
            if not kit:
                continue
            where = f"{path.name}:{number}"
            if len(kit) > 1 or kit[0] not in BIAS:
                raise ValueError(f"{where}: no bias for {' '.join(kit)}")
            values = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                sizes.add((kit[0], float(values["w"]), float(values["l"])))
            except (KeyError, ValueError) as error:
                raise ValueError(f"{where}: no numeric w= and l= on '{line.strip()}'") from error
    if not sizes:
        raise ValueError(f"no kit device lines in {folder}/*.spice")
    return sorted(sizes)


def deck(sizes, process):
    lines = [f"kit models, {process}", spice.header(process).rstrip(), "VDD vdd 0 {vdd}"]
    for index, (model, w, l) in enumerate(sizes, start=1):
        gate, source = BIAS[model]
        lines.append(f"VD{index} d{index} 0 {DRAIN:g}")
        lines.append(f"XM{index} d{index} {gate} {source} {source} {model} w={w:g} l={l:g}")
    lines += [".control", "op"]

    # print the current into an nfet drain and out of a pfet drain, both positive when on
    for index, (model, w, l) in enumerate(sizes, start=1):
        sign = "-" if model == NFET else ""
        lines.append(f"let id_{index} = {sign}i(vd{index})")
        lines.append(f"echo id_{index} = $&id_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_complaints(log):
    return [line.strip() for line in log.splitlines()
            if "model" in line.lower() and any(word in line.lower() for word in ("error", "warning", "could not"))]


def test_every_size_at_every_corner(tmp_path):
    sizes = kit_sizes(CELLS)
    print(f"{len(sizes)} kit sizes in {CELLS}")

    # run the corners, three ngspice processes at a time
    jobs = [(deck(sizes, process), tmp_path / process) for process in spice.CORNERS]
    results = spice.run_many(jobs, workers=3, label="models")

    # gather every failure before asserting
    failures = []
    for process, found in zip(spice.CORNERS, results):
        if isinstance(found, Exception):
            failures.append(f"{process}: {found}")
            continue
        complaints = model_complaints((tmp_path / process / "run.out").read_text())
        failures += [f"{process}: {line}" for line in complaints]
        for index, (model, w, l) in enumerate(sizes, start=1):
            current = found.get(f"id_{index}")
            print(f"{process} {model} w={w:g} l={l:g}: drain current {current} A")
            if current is None or not math.isfinite(current) or current < LEAST_CURRENT:
                failures.append(f"{process} {model} w={w:g} l={l:g}: drain current {current}")
    assert not failures, "\n".join(failures)


def test_unknown_model(tmp_path):
    text = deck(kit_sizes(CELLS), "tt").replace(NFET, UNKNOWN)
    assert UNKNOWN in text
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.run(text, tmp_path)


def test_no_device_lines(tmp_path):
    (tmp_path / "group.spice").write_text("\n".join([
        "* instances of a unit only",
        ".subckt group DA DB G S B",
        "XUA DA G S B nfet_01v8_w1_l1_f1_nt",
        "XUB DB G S B nfet_01v8_w1_l1_f1_nt",
        ".ends group",
        "* XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1",
        ""]))
    with pytest.raises(ValueError, match="no kit device lines"):
        kit_sizes(tmp_path)


def test_no_cells(tmp_path):
    with pytest.raises(ValueError, match="no kit device lines"):
        kit_sizes(tmp_path)


@pytest.mark.parametrize("line, message", [
    ("XM1 D G S B sky130_fd_pr__nfet_01v8 w=1", "no numeric w= and l="),
    ("XM1 D G S B sky130_fd_pr__pfet_01v8 w={wide} l=1", "no numeric w= and l="),
    ("XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "no bias"),
])
def test_garbled_device_line(tmp_path, line, message):
    (tmp_path / "cell.spice").write_text(f".subckt cell D G S B\n{line}\n.ends cell\n")
    with pytest.raises(ValueError, match=message):
        kit_sizes(tmp_path)


def test_model_complaints():
    log = "\n".join(["option SCALE: Scale is set to 1e-06 for instance and model parameters",
                     "Warning: Model issue on line 12 : .model nshort_model.1 nmos level=54",
                     "id_1 = 1.6e-04"])
    assert model_complaints(log) == ["Warning: Model issue on line 12 : .model nshort_model.1 nmos level=54"]
