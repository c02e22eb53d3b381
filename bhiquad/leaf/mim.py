# MIM capacitor unit

from ..pdk.sky130 import RULES
from . import Leaf, cut_row, draw, um_box

KIND = "cap_mim_m3_1"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIN_SIDE = RULES["capm.1"]

# Tie of a dummy's top plate: via3 column beside the capm, met4 reaching over it
TIE_REACH = RULES["capm.5"] + RULES["via3.1"] + RULES["m4.3"]


def unit_name(w, h):
    return f"{KIND}_w{w:g}_h{h:g}".replace(".", "p")


def unit_mim(layout, w, h):
    """Draw one capm of W x H um with its lower-left corner at the origin.

    The met3 bottom plate encloses the capm by capm.3, a via3 field fills the capm inside
    capm.4, and the met4 top plate covers the capm. Terminals: 'top' (met4) and 'bottom' (met3).
    """
    enclosure = RULES["capm.3"]
    leaf = Leaf(cell=layout.cell(unit_name(w, h)),
                terminals={"top": um_box(0, 0, w, h),
                           "bottom": um_box(-enclosure, -enclosure, w + enclosure, h + enclosure)})
    if leaf.cell is not None:
        return leaf
    cell = leaf.cell = layout.create_cell(unit_name(w, h))

    # Draw the plates and the capacitor marker
    draw(cell, "met3", -enclosure, -enclosure, w + enclosure, h + enclosure)
    draw(cell, "capm", 0, 0, w, h)
    draw(cell, "met4", 0, 0, w, h)

    # Fill the top plate with via3
    inside = RULES["capm.4"]
    count = cut_row(cell, "via3", inside, inside, w - inside, h - inside, RULES["via3.1"], RULES["via3.2"])
    if count == 0:
        raise ValueError(f"no via3 fits in a capm of {w:g} x {h:g} um")
    return leaf


def tie(cell, x, y, h):
    """Join the top plate of the unit at (x, y) to the met3 under its left side.

    The via3 column keeps capm.5 from the capm, so it needs TIE_REACH um of free met3
    left of the unit and no other met4 within m4.5ab of that reach.
    """
    inside = RULES["capm.4"]
    left = x - TIE_REACH
    count = cut_row(cell, "via3", left + RULES["m4.3"], y + inside, x - RULES["capm.5"], y + h - inside,
                    RULES["via3.1"], RULES["via3.2"])
    if count == 0:
        raise ValueError(f"no via3 fits beside a capm {h:g} um high")
    draw(cell, "met4", left, y, x, y + h)
