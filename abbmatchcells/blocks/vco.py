# Three-stage ring VCO

from .. import draw, netlist
from ..primitives import Primitive
from . import channels, delay_stage

STAGES = 3
PORTS = ["VDD", "VSS", "VCON", "OUT", "SW", "SWS"]
BUFFER_ROLES = {
    "output_p": "pfet", "output_n": "nfet", "output_p_limit": "pfet", "output_n_limit": "nfet",
    "switch_n": "nfet",
}


def check(sizes):
    delay_stage.check(sizes)
    table = sizes.get("buffer")
    if not isinstance(table, dict):
        raise ValueError("sizes: no [buffer] table")
    if set(table) != set(BUFFER_ROLES):
        raise ValueError(f"sizes: [buffer] must name exactly {', '.join(BUFFER_ROLES)}")
    for role, entry in table.items():
        delay_stage.check_device(role, entry)


def load(path=delay_stage.SIZES):
    sizes = delay_stage.load(path)
    check(sizes)
    return sizes


def ring_net(k):
    """Output net of stage k, counted from 1."""
    return f"RING{(k - 1) % STAGES + 1}"


def vco(sizes, wiring=None):
    """Ring of three delay stages on one bias, with a starved output inverter and an nfet switch."""
    check(sizes)
    bias = delay_stage.bias(sizes)
    stage = delay_stage.stage(sizes, wiring)
    sub = netlist.Subcircuit("vco", PORTS)
    sub.instance("bias", ["VDD", "VSS", "VBN", "VBP"], bias)

    # each stage takes the one before it, the first takes the last
    for k in range(1, STAGES + 1):
        sub.instance(f"stage{k}", [ring_net(k - 1), ring_net(k), "VDD", "VSS", "VCON", "VBN", "VBP"], stage)

    # starved output inverter, sized apart from the stages' own, and the switch
    for role in buffer_roles(sizes, ring_net(1)):
        delay_stage.add_devices(sub, *role)
    return sub


def buffer_roles(sizes, feed="IN"):
    """(role, kind, entry, drain, gate, source, body) of the output buffer, driven from
    feed, and of the switch for the LED path, its gate on OUT."""
    table = sizes["buffer"]
    return [
        ("output_p_limit", "pfet", table["output_p_limit"], "OUTP", "VBP", "VDD", "VDD"),
        ("output_p", "pfet", table["output_p"], "OUT", feed, "OUTP", "VDD"),
        ("output_n", "nfet", table["output_n"], "OUT", feed, "OUTN", "VSS"),
        ("output_n_limit", "nfet", table["output_n_limit"], "OUTN", "VBN", "VSS", "VSS"),
        ("switch_n", "nfet", table["switch_n"], "SW", "OUT", "SWS", "VSS"),
    ]


def subcircuits(sizes=None, wiring=None):
    """The bias, the stage and the VCO; wiring as in delay_stage.stage, for a study only."""
    sizes = sizes if sizes is not None else load()
    return [delay_stage.bias(sizes), delay_stage.stage(sizes, wiring), vco(sizes, wiring)]


# End cell: the bias, the output buffer and the switch, placed after the stages

END_PORTS = ["VDD", "VSS", "VBN", "VBP", "IN", "OUT", "SW", "SWS"]
END_KNOWN = set(delay_stage.BIAS_ROLES) | set(BUFFER_ROLES) | {"dummy_n", "dummy_p"}

# The bias's references sit gate up between dummies, as in the bias cell
END_ROWS = {
    "nfet": [("up", ["dummy_n", "diode_n", "dummy_n", "mirror_n", "dummy_n"]),
             ("down", ["output_n_limit", "leak_n"]),
             ("up", ["output_n", "switch_n"])],
    "pfet": [("up", ["leak_p", "dummy_p", "diode_p", "dummy_p"]),
             ("down", ["output_p_limit", "output_p"])],
}
END_RAILS = {
    "VSS": ("nfet", 0, "below"),
    "VBN": ("nfet", 0, "above"),
    "VDD": ("pfet", 0, "below"),
    "VBP": ("pfet", 0, "above"),
}
# the switch's source and drain lie too close for one shared track
END_EDGES = [(("nfet", 2, "below"), "SWS", None), (("nfet", 2, "below"), None, "SW"),
             (("pfet", 1, "above"), "IN", "OUT")]


def end(sizes):
    """The bias, the output buffer and the switch in one cell, for the end of the row of stages."""
    check(sizes)
    sub = netlist.Subcircuit("vco_end", END_PORTS)
    for role in delay_stage.bias_roles(sizes) + buffer_roles(sizes):
        delay_stage.add_devices(sub, *role)
    return sub


def end_floor(sizes, layout=None):
    """Place and route the end cell from the sizes file; returns the built Floor."""
    check(sizes)
    layout = layout or draw.new_layout()
    roles = delay_stage.bias_roles(sizes) + buffer_roles(sizes)
    found = delay_stage.parts(roles + delay_stage.bias_dummies(sizes))
    delay_stage.check_units(found)
    rows = delay_stage.floor_rows(found, END_ROWS, END_KNOWN)
    return channels.Floor(layout, "vco_end", rows, END_RAILS, edges=END_EDGES).build()


def end_layout(sizes, layout=None):
    """Draw the end cell from the sizes file; returns a Primitive."""
    floor = end_floor(sizes, layout)
    return Primitive(floor.layout, floor.drawing.cell, end(sizes), floor.ports,
                     metals={port: "met2" for port in floor.ports})


def end_subcircuits(sizes=None):
    sizes = sizes if sizes is not None else load()
    return [end(sizes)]
