# Three-stage ring VCO

from .. import netlist
from . import delay_stage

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

    # starved output inverter, sized apart from the stages' own
    table = sizes["buffer"]
    devices = delay_stage.add_devices
    devices(sub, "output_p_limit", "pfet", table["output_p_limit"], "OUTP", "VBP", "VDD", "VDD")
    devices(sub, "output_p", "pfet", table["output_p"], "OUT", ring_net(1), "OUTP", "VDD")
    devices(sub, "output_n", "nfet", table["output_n"], "OUT", ring_net(1), "OUTN", "VSS")
    devices(sub, "output_n_limit", "nfet", table["output_n_limit"], "OUTN", "VBN", "VSS", "VSS")

    # output switch for the LED path, gate on OUT
    devices(sub, "switch_n", "nfet", table["switch_n"], "SW", "OUT", "SWS", "VSS")
    return sub


def subcircuits(sizes=None, wiring=None):
    """The bias, the stage and the VCO; wiring as in delay_stage.stage, for a study only."""
    sizes = sizes if sizes is not None else load()
    return [delay_stage.bias(sizes), delay_stage.stage(sizes, wiring), vco(sizes, wiring)]
