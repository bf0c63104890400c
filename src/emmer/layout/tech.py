"""SKY130 technology for laygo2"""

import os
from pathlib import Path

import numpy as np

# Database unit is 1 nm, the kit's manufacturing grid is 5 nm.
DBU_UM = 0.001
GRID_NM = 5

# GDS layer and datatype by (name, purpose)
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "label"): (71, 5),
    ("met4", "pin"): (71, 16),
    ("capm", "drawing"): (89, 44),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("npc", "drawing"): (95, 20),
    ("lvtn", "drawing"): (125, 44),
    ("text", "drawing"): (83, 44),
    ("prboundary", "drawing"): (235, 4),
}

# Design rules in nm, keyed by the rule name of the kit's rule decks
RULES = {
    "nwell.1": 840,        # nwell width
    "nwell.2a": 1270,      # nwell spacing
    "difftap.1": 150,      # diff and tap width
    "difftap.3": 270,      # diff and tap spacing
    "difftap.8": 180,      # nwell enclosure of p diff
    "difftap.10": 180,     # nwell enclosure of n tap
    "poly.1a": 150,        # poly width
    "poly.2": 210,         # poly spacing
    "poly.4": 75,          # field poly to diff
    "poly.5": 55,          # field poly to tap
    "poly.7": 250,         # diff extension beyond gate
    "poly.8": 130,         # poly extension beyond gate
    "licon.2": 170,        # licon spacing
    "licon.3": 170,        # licon width
    "licon.5a": 40,        # diff enclosure of licon
    "licon.5c": 60,        # diff enclosure of licon, one direction
    "licon.7": 120,        # tap enclosure of licon, one direction
    "licon.8": 50,         # poly enclosure of licon
    "licon.8a": 80,        # poly enclosure of licon, one direction
    "licon.11": 55,        # diff licon to gate
    "licon.14": 190,       # poly licon to diff
    "licon.9": 235,        # poly licon to p diff (with psdm.5a)
    "npc.1": 270,          # npc width
    "npc.licon": 100,      # npc enclosure of poly licon
    "li.1": 170,           # li width
    "li.3": 170,           # li spacing
    "li.5": 80,            # li enclosure of licon, one direction
    "ct.1": 170,           # mcon width
    "ct.2": 190,           # mcon spacing
    "m1.1": 140,
    "m1.2": 140,
    "m1.3ab": 280,         # met1 spacing beside a 3 um wide wire
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # met1 enclosure of mcon, one direction
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,          # met1 enclosure of via
    "via.5a": 85,          # met1 enclosure of via, one direction
    "m2.1": 140,
    "m2.2": 140,
    "m2.3ab": 280,
    "m2.4": 55,
    "m2.5": 85,
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,          # met2 enclosure of via2
    "via2.5": 85,          # met3 enclosure of via2, one direction
    "m3.1": 300,
    "m3.2": 300,
    "m3.3cd": 400,
    "m3.4": 65,            # met3 enclosure of via2
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,          # met3 enclosure of via3
    "via3.5": 90,          # met3 enclosure of via3, one direction
    "m4.1": 300,
    "m4.2": 300,
    "m4.5ab": 400,
    "m4.3": 65,            # met4 enclosure of via3
    "lvtn.1a": 380,
    "lvtn.2": 380,
    "lvtn.gate": 180,      # lvtn enclosure of gate
    "psdm.enc": 125,       # psdm enclosure of p diff
    "nsdm.enc": 125,       # nsdm enclosure of n tap
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.3": 140,         # met3 enclosure of capm
    "capm.4": 140,         # capm enclosure of via3
    "capm.11": 500,        # capm to unrelated met3
    "LU.3": 15000,         # p diff to n tap, latch-up
}


def rule(name):
    """A rule value in nm."""
    return RULES[name]


def snap(value_nm, up=True):
    """Round a length to the manufacturing grid."""
    steps = value_nm / GRID_NM
    steps = np.ceil(steps - 1e-9) if up else np.floor(steps + 1e-9)
    return int(steps) * GRID_NM


# Cut layers with their size, spacing and the enclosures of the layers below and above
VIAS = {
    "licon1": {"size": 170, "space": 170, "below": "diff", "above": "li1",
               "enclose_below": (40, 60), "enclose_above": (0, 80)},
    "mcon": {"size": 170, "space": 190, "below": "li1", "above": "met1",
             "enclose_below": (0, 0), "enclose_above": (30, 60)},
    "via": {"size": 150, "space": 170, "below": "met1", "above": "met2",
            "enclose_below": (55, 85), "enclose_above": (55, 85)},
    "via2": {"size": 200, "space": 200, "below": "met2", "above": "met3",
             "enclose_below": (40, 85), "enclose_above": (65, 85)},
    "via3": {"size": 200, "space": 200, "below": "met3", "above": "met4",
             "enclose_below": (60, 90), "enclose_above": (65, 90)},
}

# Routing layers from li1 up, with the cut to the layer above
STACK = ["li1", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# Routing track width and pitch in nm. The pitch leaves room for a via pad
# beside a wire on the next track.
ROUTING = {
    "li1": {"width": 170, "pitch": 460},
    "met1": {"width": 290, "pitch": 460},
    "met2": {"width": 290, "pitch": 520},
    "met3": {"width": 400, "pitch": 800},
    "met4": {"width": 400, "pitch": 800},
}


def pdk_root():
    """PDK_ROOT with sky130A, or an error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise RuntimeError(f"no process kit at {path}")
    return path
