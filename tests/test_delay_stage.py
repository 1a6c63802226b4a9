# Delay element schematic

import copy
import pathlib
import re

import pytest

from abbmatchcells.blocks import delay_stage

ROOT = pathlib.Path(__file__).parent.parent


@pytest.fixture
def sizes():
    return delay_stage.load()


def devices(subcircuit):
    """name: (drain, gate, source, body, model, w, l) of every line."""
    found = {}
    for line in subcircuit.lines:
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        found[words[0]] = (*words[1:6], float(sizes["w"]), float(sizes["l"]))
    return found


def test_committed_schematic_is_the_generated_one(sizes):
    committed = (ROOT / "cells" / "delay_stage.spice").read_text()
    for subcircuit in delay_stage.subcircuits(sizes):
        print(f"checking {subcircuit.name}")
        assert subcircuit.text() in committed


def test_only_kit_devices(sizes):
    # no ideal element may stay in the stage or its bias
    for subcircuit in delay_stage.subcircuits(sizes):
        for line in subcircuit.lines:
            assert re.match(r"^X\S+ (\S+ ){4}sky130_fd_pr__[np]fet_01v8 ", line), line


def test_capacitor_gate_is_the_node_only_plate(sizes):
    stage = devices(delay_stage.stage(sizes))
    c1 = [value for name, value in stage.items() if name.startswith("Xc1_")]
    assert len(c1) == sizes["capacitor"]["c1"]["units"]
    for drain, gate, source, body, model, w, l in c1:
        assert (drain, gate, source, body) == ("VCON", "N1", "VCON", "VCON")
        assert model == "sky130_fd_pr__pfet_01v8"


def test_limits_sit_on_the_bias(sizes):
    stage = devices(delay_stage.stage(sizes))
    for name, (drain, gate, source, body, model, w, l) in stage.items():
        if "_limit_" in name or name.startswith("Xsink_"):
            assert gate == ("VBP" if "pfet" in model else "VBN"), name


def test_reset_goes_through_its_limit(sizes):
    stage = devices(delay_stage.stage(sizes))
    reset = stage["Xreset_p_1"]
    limits = [value for name, value in stage.items() if name.startswith("Xreset_p_limit_")]
    assert reset[:3] == ("N1", "IN", "R1")
    assert all(value[0] == "R1" and value[2] == "VDD" for value in limits)


def test_stack_is_in_series(sizes):
    sizes["stage"]["trip_n"] = {"w": 0.42, "l": 2, "units": 1, "stack": 3}
    stage = devices(delay_stage.stage(sizes))
    chain = [stage[f"Xtrip_n_1_{k}"] for k in (1, 2, 3)]
    assert chain[0][0] == "N2" and chain[0][2] == chain[1][0]
    assert chain[1][2] == chain[2][0] and chain[2][2] == "S2"
    assert {value[1] for value in chain} == {"N1"}


def test_repeated_units_not_m(sizes):
    text = "".join(subcircuit.text() for subcircuit in delay_stage.subcircuits(sizes))
    assert " m=" not in text
    units = sizes["stage"]["reset_p_limit"]["units"]
    assert text.count("Xreset_p_limit_") == units


@pytest.mark.parametrize("edit, message", [
    (lambda s: s["stage"].pop("sink"), "must name exactly"),
    (lambda s: s["stage"].update(extra={"w": 1, "l": 1, "units": 1}), "must name exactly"),
    (lambda s: s["stage"]["sink"].update(w=0.3), "sink.w"),
    (lambda s: s["stage"]["sink"].update(l=0.1), "sink.l"),
    (lambda s: s["stage"]["sink"].update(units=0), "sink.units"),
    (lambda s: s["stage"]["sink"].update(stack=5), "sink.stack"),
    (lambda s: s["stage"]["sink"].pop("w"), "has no w"),
    (lambda s: s["stage"]["sink"].update(colour=1), "unknown keys"),
    (lambda s: s["capacitor"]["c1"].update(plate="VBN"), "c1.plate"),
    (lambda s: s.pop("bias"), "no [bias]"),
])
def test_refuses_bad_sizes(sizes, edit, message):
    bad = copy.deepcopy(sizes)
    edit(bad)
    with pytest.raises(ValueError, match=re.escape(message)):
        delay_stage.check(bad)


def test_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "vco.toml"
    path.write_text("[stage\nsink = 1\n")
    with pytest.raises(ValueError, match="can't read"):
        delay_stage.load(path)
    with pytest.raises(ValueError, match="can't read"):
        delay_stage.load(tmp_path / "missing.toml")


# End cell and the range cells
def test_end_cell_holds_the_bias_and_the_buffer(sizes):
    from abbmatchcells.blocks import vco
    sizes = vco.load()
    end = devices(vco.end(sizes))
    bias = devices(delay_stage.bias(sizes))
    whole = vco.vco(sizes)
    whole.lines = [line for line in whole.lines if line.startswith(("Xoutput", "Xswitch"))]
    ring = devices(whole)
    print(f"vco_end: {len(end)} lines, bias {len(bias)}, buffer and switch {len(ring)}")
    assert {name: value for name, value in end.items() if name in bias} == bias
    buffer = {name: value for name, value in end.items() if name not in bias}

    # the buffer of the end cell is the ring's, driven from its own IN instead of RING1
    assert set(buffer) == set(ring)
    for name, value in ring.items():
        assert buffer[name] == tuple("IN" if net == "RING1" else net for net in value), name


@pytest.mark.parametrize("name", ["vco_end", "delay_stage_least", "delay_stage_most"])
def test_committed_cell_schematic_is_the_generated_one(name):
    from abbmatchcells import views
    from abbmatchcells.blocks import vco
    committed = (ROOT / "cells" / f"{name}.spice").read_text()
    for subcircuit in views.SCHEMATICS[name](vco.load()):
        print(f"checking {subcircuit.name}")
        assert subcircuit.text() in committed
