# Leaf cells drawn with klayout.db

from dataclasses import dataclass, field

import klayout.db as db

from ..pdk.sky130 import LAYERS, RULES, snap


@dataclass
class Leaf:
    cell: db.Cell
    terminals: dict = field(default_factory=dict)   # name -> met1 Box in the leaf's frame
    gate: db.Box = None
    diff: db.Box = None


def layer_index(layout, name):
    return layout.layer(*LAYERS[name])


def um_box(x0, y0, x1, y1):
    return db.Box(snap(x0), snap(y0), snap(x1), snap(y1))


def draw(cell, name, x0, y0, x1, y1):
    """Draw a rectangle in um on a named layer and return it in database units."""
    shape = um_box(x0, y0, x1, y1)
    cell.shapes(layer_index(cell.layout(), name)).insert(shape)
    return shape


def draw_box(cell, name, shape):
    cell.shapes(layer_index(cell.layout(), name)).insert(shape)
    return shape


def cut_count(span, size, space):
    """How many cuts of a size and spacing fit in a span (all in um)."""
    return max(0, int((span + space + 1e-9) // (size + space)))


def cut_row(cell, name, x0, y0, x1, y1, size, space):
    """Fill a region with a centred grid of square cuts; return how many were drawn."""
    columns = cut_count(x1 - x0, size, space)
    rows = cut_count(y1 - y0, size, space)
    pitch = size + space
    left = (x0 + x1 - (columns * pitch - space)) / 2
    bottom = (y0 + y1 - (rows * pitch - space)) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            draw(cell, name, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, x0, y0, x1, y1, bottom="met1", top="met2"):
    """Cuts between two metals over a region in um, with the enclosures of both.

    The narrow side of the region takes the small enclosure and the long side the large one.
    """
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via", RULES["via.1a"], RULES["via.2"], RULES["via.4a"], RULES["via.5a"]),
            "met2": ("via2", RULES["via2.1a"], RULES["via2.2"], RULES["m3.4"], RULES["via2.4a"]),
            "met3": ("via3", RULES["via3.1"], RULES["via3.2"], max(RULES["via3.4"], RULES["m4.3"]), RULES["via3.5"])}
    levels = order[order.index(bottom):order.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        name, size, space, small, large = cuts[lower]
        ex, ey = (small, large) if x1 - x0 <= y1 - y0 else (large, small)
        count = cut_row(cell, name, x0 + ex, y0 + ey, x1 - ex, y1 - ey, size, space)
        if count == 0:
            raise ValueError(f"no {name} fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    for level in levels:
        draw(cell, level, x0, y0, x1, y1)
