# SKY130 layers and leaf-cell rules

import os
from pathlib import Path

KIT = "sky130A"
DBU = 0.001
GRID = 0.005

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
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
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# LEF names of the routing layers
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

# Rule values in um, keyed by the kit's rule names
RULES = {
    "difftap.1": 0.15,    # diff width
    "difftap.3": 0.27,    # diff and tap spacing
    "difftap.8": 0.18,    # nwell enclosure of p+ diff
    "difftap.9": 0.34,    # n+ diff to nwell spacing
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "difftap.11": 0.13,   # p+ tap to nwell spacing
    "nwell.1": 0.84,      # nwell width
    "nwell.2a": 1.27,     # nwell spacing
    "poly.1a": 0.15,      # poly width
    "poly.2": 0.21,       # poly spacing
    "poly.4": 0.075,      # poly to diff spacing
    "poly.7": 0.25,       # diff extension beyond the gate
    "poly.8": 0.13,       # poly extension beyond diff
    "licon.1": 0.17,      # licon size
    "licon.2": 0.17,      # licon spacing
    "licon.5c": 0.06,     # diff enclosure of licon
    "licon.7": 0.12,      # tap enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon
    "licon.11": 0.055,    # diff licon to gate
    "licon.14": 0.19,     # poly licon to diff
    "licon.15": 0.10,     # npc enclosure of poly licon
    "npc.1": 0.27,        # npc width
    "nsd.5a": 0.125,      # implant enclosure of diff
    "nsd.1": 0.38,        # implant width and spacing
    "nsd.2": 0.38,        # implant spacing
    "lvtn.4b": 0.18,      # lvtn enclosure of gate
    "li.1": 0.17,         # li width
    "li.3": 0.17,         # li spacing
    "li.5": 0.08,         # li enclosure of licon, one direction
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,         # mcon spacing
    "m1.1": 0.14,         # met1 width
    "m1.2": 0.14,         # met1 spacing
    "m1.4": 0.03,         # met1 enclosure of mcon
    "m1.5": 0.06,         # met1 enclosure of mcon, one direction
    "via.1a": 0.15,       # via size
    "via.2": 0.17,        # via spacing
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, one direction
    "m2.1": 0.14,         # met2 width
    "m2.2": 0.14,         # met2 spacing
    "m2.5": 0.085,        # met2 enclosure of via, one direction
    "via2.1a": 0.20,      # via2 size
    "via2.2": 0.20,       # via2 spacing
    "via2.4a": 0.085,     # met2 enclosure of via2, one direction
    "m3.4": 0.065,        # met3 enclosure of via2
    "m3.1": 0.30,         # met3 width
    "m3.2": 0.30,         # met3 spacing
    "m3.3cd": 0.40,       # met3 spacing to met3 wider than 3 um
    "m3.6": 0.24,         # met3 area, um2
    "via3.1": 0.20,       # via3 size
    "via3.2": 0.20,       # via3 spacing
    "via3.4": 0.06,       # met3 enclosure of via3
    "via3.4": 0.06,       # met3 enclosure of via3
    "via3.5": 0.09,       # met3 enclosure of via3 on one of two adjacent sides
    "m4.1": 0.30,         # met4 width
    "m4.2": 0.30,         # met4 spacing
    "m4.3": 0.065,        # met4 enclosure of via3
    "m4.5ab": 0.40,       # met4 spacing to met4 wider than 3 um
    "capm.1": 1.0,        # capm width
    "capm.2a": 0.84,      # capm spacing on one bottom plate
    "capm.2b": 1.2,       # spacing of bottom plates (capm grown by capm.3) on separate met3
    "capm.3": 0.14,       # met3 enclosure of capm
    "capm.4": 0.14,       # capm enclosure of via3
    "capm.5": 0.14,       # capm spacing to via3 outside it
    "capm.11": 1.34,      # capm spacing to met3 of another plate (Magic; KLayout asks 1.2 from the plate)
}

# Device names and their models
DEVICES = {
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n", "min_w": 0.42, "min_l": 0.15},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p", "min_w": 0.42, "min_l": 0.35},
}

# Threshold mismatch of the tt_mm section (sw_mm_vth0), V um
MISMATCH = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 10.89e-3}

# MIM capacitance per area of cap_mim_m3_1 at typical, F/um2
MIM_DENSITY = 2.0e-15


def snap(value):
    """Round a length in um to the 5 nm grid and return database units."""
    steps = round(value / GRID)
    return int(steps * round(GRID / DBU))


def kit_root(pdk_root=None, pdk=None):
    """Return the kit folder, or raise ValueError naming what is missing."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    pdk = pdk or os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise ValueError(f"PDK {pdk!r} is not supported, only {KIT}")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    root = Path(pdk_root) / pdk
    if not (root / "libs.tech").is_dir():
        raise ValueError(f"PDK_ROOT {pdk_root!r} holds no {pdk}")
    return root


def model_header(corner="tt", pdk_root=None, pdk=None):
    """A corner's section of the kit's model library, written out as plain includes.

    ngspice reads a .lib section about ten times slower than the same files included one by
    one, so the section's lines are copied with their include paths made absolute.
    """
    library = kit_root(pdk_root, pdk) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ValueError(f"no model library at {library}")
    text = library.read_text()
    start = text.find(f"\n.lib {corner}\n")
    end = text.find(f"\n.endl {corner}", start)
    if start < 0 or end < 0:
        raise ValueError(f"the model library has no section {corner!r}")
    lines = []
    for line in text[start:end].splitlines()[2:]:
        words = line.split()
        if not words or not words[0].startswith("."):
            continue
        if words[0].lower() == ".include":
            path = library.parent / words[1].strip("\"'")
            if not path.is_file():
                raise ValueError(f"section {corner} includes {path}, which is missing")
            lines.append(f".include {path}")
        elif words[0].lower() == ".lib":
            raise ValueError(f"section {corner} calls another section ({line.strip()})")
        else:
            lines.append(line.strip())
    return "\n".join(lines) + "\n"
