# Guard rings

from ..pdk.sky130 import RULES
from . import Leaf, cut_row, draw, um_box

# Ring width: a contact with the tap enclosure on both sides
WIDTH = RULES["licon.1"] + 2 * RULES["licon.7"]

KINDS = {
    "psub": {"implant": "psdm", "well": None, "net": "vss"},
    "nwell": {"implant": "nsdm", "well": "nwell", "net": "vdd"},
}


def margin(kind):
    """How far the ring's own layers reach beyond its tap, in um."""
    if KINDS[kind]["well"]:
        return max(RULES["nsd.5a"], RULES["difftap.10"])
    return RULES["nsd.5a"]


def guard_ring(cell, kind, x0, y0, x1, y1):
    """Draw a closed tap ring whose tap's inner edge is the box (x0, y0, x1, y1) in um.

    Returns the leaf with the met1 loop as terminal 'ring' and the outline: the ring's
    outer edge, implant and well included.
    """
    ring = KINDS[kind]
    outer = (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        for name in ("tap", "li", "met1"):
            draw(cell, name, *side)

    # Contacts along every side, kept clear of the corners on the upright ones
    enclosure = RULES["licon.7"]
    for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
        if index < 2:
            region = (sx0 + enclosure, sy0 + enclosure, sx1 - enclosure, sy1 - enclosure)
        else:
            region = (sx0 + enclosure, sy0 + 0.1, sx1 - enclosure, sy1 - 0.1)
        cut_row(cell, "licon", *region, RULES["licon.1"], RULES["licon.2"])
        cut_row(cell, "mcon", *region, RULES["ct.1"], RULES["ct.2"])

    # Implant over the tap
    grow = RULES["nsd.5a"]
    draw(cell, ring["implant"], outer[0] - grow, outer[1] - grow, outer[2] + grow, y0 + grow)
    draw(cell, ring["implant"], outer[0] - grow, y1 - grow, outer[2] + grow, outer[3] + grow)
    draw(cell, ring["implant"], outer[0] - grow, y0 + grow, x0 + grow, y1 - grow)
    draw(cell, ring["implant"], x1 - grow, y0 + grow, outer[2] + grow, y1 - grow)

    extra = margin(kind)
    outline = um_box(outer[0] - extra, outer[1] - extra, outer[2] + extra, outer[3] + extra)
    if ring["well"]:
        draw(cell, ring["well"], outer[0] - extra, outer[1] - extra, outer[2] + extra, outer[3] + extra)
    return Leaf(cell=cell, terminals={"ring": [um_box(*side) for side in sides]}), outline
