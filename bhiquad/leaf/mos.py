# Unit MOS transistor

from ..pdk.sky130 import RULES
from . import Leaf, cut_count, cut_row, draw, um_box

# Source and drain diffusion beyond the gate: contact-to-gate, contact, diff enclosure
LICON = RULES["licon.1"]
CONTACT_TO_GATE = 0.07
SOURCE_DRAIN = CONTACT_TO_GATE + LICON + RULES["licon.5c"]

# Gate head above the diffusion
HEAD_GAP = 0.25
HEAD = HEAD_GAP + LICON + RULES["licon.8a"]
END_CAP = 0.15

# Every met1 strap is as wide as a contact with its enclosure
STRAP = RULES["ct.1"] + 2 * RULES["m1.5"]


def unit_name(dev, w, l):
    return f"{dev}_w{w:g}_l{l:g}".replace(".", "p")


def contact_span(w):
    """Bottom and top of the source and drain contact columns, li enclosure included."""
    count = cut_count(w - 2 * RULES["licon.5c"], LICON, RULES["licon.2"])
    if count == 0:
        raise ValueError(f"W of {w} um leaves no room for a contact")
    span = count * (LICON + RULES["licon.2"]) - RULES["licon.2"]
    return (w - span) / 2 - RULES["li.5"], (w + span) / 2 + RULES["li.5"]


def frame(w, l):
    """Columns and terminal boxes of a unit, in um."""
    bottom, top = contact_span(w)
    head = w + HEAD_GAP
    columns = {"s": -SOURCE_DRAIN + RULES["licon.5c"], "d": l + CONTACT_TO_GATE}
    terminals = {name: (x - RULES["m1.5"], bottom, x + LICON + RULES["m1.5"], top)
                 for name, x in columns.items()}
    terminals["g"] = (l / 2 - STRAP / 2, head - RULES["m1.5"], l / 2 + STRAP / 2, head + LICON + RULES["m1.5"])
    return columns, (bottom, top), head, terminals


def unit_mos(layout, dev, w, l):
    """Draw one single-finger transistor of W x L um with contacted source, drain and gate.

    The gate lies over x in [0, L] and the diffusion over y in [0, W]. Terminals are met1
    rectangles: source left of the gate, drain right of it, gate on a poly head above.
    Implants, the threshold marker and the well belong to the tile.
    """
    columns, (bottom, top), head, terminals = frame(w, l)
    leaf = Leaf(cell=None, terminals={name: um_box(*box) for name, box in terminals.items()},
                gate=um_box(0, 0, l, w), diff=um_box(-SOURCE_DRAIN, 0, l + SOURCE_DRAIN, w))
    name = unit_name(dev, w, l)
    leaf.cell = layout.cell(name)
    if leaf.cell is not None:
        return leaf
    cell = leaf.cell = layout.create_cell(name)

    # Diffusion and gate
    draw(cell, "diff", -SOURCE_DRAIN, 0, l + SOURCE_DRAIN, w)
    draw(cell, "poly", 0, -END_CAP, l, w + HEAD)

    # Source and drain contact columns
    for terminal, x in columns.items():
        cut_row(cell, "licon", x, RULES["licon.5c"], x + LICON, w - RULES["licon.5c"], LICON, RULES["licon.2"])
        draw(cell, "li", x, bottom, x + LICON, top)
        inset = RULES["m1.4"]
        cut_row(cell, "mcon", x, bottom + inset, x + LICON, top - inset, RULES["ct.1"], RULES["ct.2"])
        draw(cell, "met1", *terminals[terminal])

    # Gate head: poly contacts in the middle of the gate, under npc
    count = max(1, cut_count(l - 0.5, LICON, RULES["licon.2"]))
    span = count * (LICON + RULES["licon.2"]) - RULES["licon.2"]
    left = (l - span) / 2
    cut_row(cell, "licon", left, head, left + span, head + LICON, LICON, RULES["licon.2"])
    npc = RULES["licon.15"]
    draw(cell, "npc", left - npc, head - npc, left + span + npc, head + LICON + npc)
    enclosure = RULES["li.5"]
    draw(cell, "li", left - enclosure, head - enclosure, left + span + enclosure, head + LICON + enclosure)
    draw(cell, "mcon", l / 2 - LICON / 2, head, l / 2 + LICON / 2, head + LICON)
    draw(cell, "met1", *terminals["g"])
    return leaf
