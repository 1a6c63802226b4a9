# SKY130 layers and drawing rules

GRID = 0.005
DBU = 0.001

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}

# Drawing rules in um, keyed by the name in the SKY130 periphery rules.
# Values marked as derived combine two rules that the kit's Magic deck checks as one.
RULES = {
    "difftap.1": 0.15,     # diff and tap width
    "difftap.2": 0.42,     # transistor width
    "difftap.3": 0.27,     # diff and tap spacing
    "difftap.8": 0.18,     # nwell enclosure of p+ diff
    "difftap.9": 0.34,     # n+ diff to nwell spacing
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap to nwell spacing
    "nwell.1": 0.84,       # nwell width
    "nwell.2a": 1.27,      # nwell spacing
    "poly.1a": 0.15,       # poly width, the shortest gate
    "poly.2": 0.21,        # poly spacing
    "poly.7": 0.25,        # diff extension past the gate
    "poly.8": 0.13,        # poly extension past diff
    "licon.1": 0.17,       # licon size
    "licon.2": 0.17,       # licon spacing
    "licon.5a": 0.04,      # diff enclosure of licon
    "licon.5c": 0.06,      # diff enclosure of licon, one of two adjacent sides
    "licon.7": 0.12,       # tap enclosure of licon, one direction
    "licon.8": 0.05,       # poly enclosure of licon
    "licon.8a": 0.08,      # poly enclosure of licon, one of two adjacent sides
    "licon.9": 0.11,       # poly licon to psdm spacing
    "licon.11": 0.055,     # diff licon to gate spacing
    "licon.14": 0.19,      # poly licon to diff spacing
    "licon.15": 0.10,      # npc enclosure of poly licon
    "npc.1": 0.27,         # npc width
    "nsd.1": 0.38,         # implant width and spacing
    "nsd.5a": 0.125,       # implant enclosure of diff and tap
    "li.1": 0.17,          # li width
    "li.3": 0.17,          # li spacing
    "li.5": 0.08,          # li enclosure of licon, one of two adjacent sides
    "li.6": 0.0561,        # li area, um2
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,          # met1 width
    "m1.2": 0.14,          # met1 spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon, one of two adjacent sides
    "m1.6": 0.083,         # met1 area, um2
    "via.1a": 0.15,        # via size
    "via.2": 0.17,         # via spacing
    "via.4a": 0.055,       # met1 enclosure of via
    "via.5a": 0.085,       # met1 enclosure of via, one of two adjacent sides
    "m2.1": 0.14,          # met2 width
    "m2.2": 0.14,          # met2 spacing
    "m2.4": 0.055,         # met2 enclosure of via
    "m2.5": 0.085,         # met2 enclosure of via, one of two adjacent sides
    "m2.6": 0.0676,        # met2 area, um2
    "LU.2": 15.0,          # n+ diff to the nearest p-tap contact, largest
    "LU.3": 15.0,          # p+ diff to the nearest n-tap contact, largest
}

# derived: poly licon to p+ diff is licon.9 plus the psdm enclosure of diff
RULES["licon.9+nsd.5a"] = RULES["licon.9"] + RULES["nsd.5a"]

# Devices that the generators draw: (kit model, diffusion implant, well)
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm",
                  "tap_implant": "psdm", "well": None},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm",
                  "tap_implant": "nsdm", "well": "nwell"},
}

# Largest sizes that the kit's model bins of both devices cover
MAX_L = 100.0
MAX_W = 100.0

# Widest finger over a unit's own tap row. Every diffusion must lie within 15 um of
# a tap (LU.2, LU.3), and the row sits about 0.9 um under the diffusion.
MAX_W_TAPPED = 13.0


def rule(name):
    return RULES[name]


def layer(name):
    return LAYERS[name]


def to_dbu(value):
    return int(round(value / DBU))


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
