# MIM capacitor array tile

import math
import re
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from .. import netlist
from ..errors import BadInput
from ..leaf import draw, draw_box, layer_index
from ..leaf.mim import KIND, MIN_SIDE, MODEL, TIE_REACH, tie, unit_mim
from ..pdk.sky130 import DBU, GRID, RULES, snap
from .base import Tile, check_dummies, check_kit, check_name, on_grid
from .grid import Drawn
from .pattern import DUMMY, LETTERS, check_centroids

BOTTOM = "vss"
ARRAY = "array"
MAX_UNITS = 256

# Larger units would make the via3 field and Magic's extraction slow
MAX_SIDE = 30.0

# Unit spacing, with room for a dummy's tie beside the next top plate
UNIT_GAP = max(RULES["capm.2a"], TIE_REACH + RULES["m4.5ab"])

# Channel between rows, measured from the capm edge
STUB = RULES["via3.1"] + 2 * RULES["m4.3"]
CLEAR = RULES["capm.11"]
LANDING = CLEAR + RULES["via3.5"] + RULES["via3.1"] + RULES["m4.3"]
TRACK_START = LANDING + RULES["m4.2"]
TRACK_WIDTH = 0.40
TRACK_PITCH = TRACK_WIDTH + RULES["m4.2"]

# Straps beside the array and the outline margin
STRAP_WIDTH = 0.40
STRAP_PITCH = STRAP_WIDTH + RULES["m3.2"]
RAIL_WIDTH = 1.0
MARGIN = RULES["capm.2b"]


# Arguments

def parse_unit(text):
    """Turn 'cap_mim_m3_1:10x10' into (10.0, 10.0), the capm's width (x) and height (y) in um."""
    match = re.fullmatch(r"\s*(\w+)\s*:\s*(\d+(?:\.\d+)?)\s*x\s*(\d+(?:\.\d+)?)\s*", text) if isinstance(text, str) else None
    if not match:
        raise BadInput("--unit", f"{text!r} is not a unit such as {KIND}:10x10 (kind:W x H in um)")
    kind, *sides = match.groups()
    if kind != KIND:
        raise BadInput("--unit", f"unknown unit kind {kind!r}; use {KIND}")
    sizes = []
    for word in sides:
        value = float(word)
        if not math.isfinite(value) or value < MIN_SIDE:
            raise BadInput("--unit", f"a side of {word} um is below the {MIN_SIDE:g} um capm minimum (capm.1)")
        if value > MAX_SIDE:
            raise BadInput("--unit", f"a side of {word} um is above the {MAX_SIDE:g} um that one unit may have")
        if not on_grid(value):
            raise BadInput("--unit", f"a side of {word} um is off the {GRID * 1000:g} nm grid")
        sizes.append(value)
    return tuple(sizes)


def parse_count(text):
    """Turn '8+4' into [8, 4]: units per capacitor, A first."""
    if not isinstance(text, str) or not re.fullmatch(r"\s*\d+(\s*\+\s*\d+)*\s*", text):
        raise BadInput("--count", f"{text!r} is not a count such as 8+8 or 4+4+8")
    counts = [int(term) for term in text.split("+")]
    if any(count < 1 for count in counts):
        raise BadInput("--count", f"every term of {text!r} must be at least 1")
    if len(counts) > len(LETTERS):
        raise BadInput("--count", f"{text!r} has more than {len(LETTERS)} capacitors")
    if sum(counts) > MAX_UNITS:
        raise BadInput("--count", f"{text!r} has {sum(counts)} units, more than the {MAX_UNITS} of one array")
    return counts


# Placement as letters

# Slots around the centre, as (column, row) offsets, that an odd capacitor of three or more
# units can take. Each triple sums to zero, and the second is the point mirror of the first.
TRIPLES = (((-1, 0), (0, 1), (1, -1)), ((1, 0), (0, -1), (-1, 1)))


def shape(total, centre, least=1):
    """Rows and columns of the squarest grid that holds total units, with no side below least.

    Rows come in pairs that share a routing channel, so the count of rows is even unless
    a capacitor needs the centre slot of an odd by odd grid (or there is one unit).
    """
    best = None
    for rows in range(least, max(total, least) + 1):
        columns = max(-(-total // rows), least)
        if centre:
            if rows % 2 == 0:
                continue
            columns += 1 - columns % 2
        elif rows % 2 and total > 1:
            continue
        key = (max(rows, columns), rows * columns - total, rows, columns)
        best = key if best is None else min(best, key)
    return best[2], best[3]


def interleave(pairs):
    """Order in which the capacitors take their pairs, each spread as evenly as its share allows."""
    total = sum(pairs.values())
    given = dict.fromkeys(pairs, 0)
    order = []
    for step in range(total):
        open_letters = [letter for letter in pairs if given[letter] < pairs[letter]]
        letter = max(open_letters, key=lambda letter: (Fraction(pairs[letter] * (step + 1), total) - given[letter],
                                                       -LETTERS.index(letter)))
        given[letter] += 1
        order.append(letter)
    return order


def odd_places(letters, counts):
    """The odd capacitor that takes the centre slot (or None) and those that take the triples.

    A single unit can only take the centre. Any other odd count can take a triple, so the
    placer centres at most three odd counts, and at most one of them a single unit.
    """
    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    singles = [letter for letter, count in zip(letters, counts) if count == 1]
    if len(singles) > 1:
        raise BadInput("--count", f"capacitors {', '.join(singles)} have one unit each; this placer centres "
                                  "only one such capacitor, in the centre slot")
    if len(odd) > 1 + len(TRIPLES):
        raise BadInput("--count", f"capacitors {', '.join(odd)} have odd counts; this placer centres at most "
                                  f"{1 + len(TRIPLES)} odd counts (the centre slot and two triples around it)")
    if len(odd) == 1:
        return odd[0], []
    if singles:
        return singles[0], [letter for letter in odd if letter != singles[0]]
    if len(odd) > len(TRIPLES):
        return odd[-1], odd[:-1]
    return None, odd


def arrange(counts, centroid=True):
    """Rows of letters, bottom row first: A, B ... per capacitor and '.' for an empty slot.

    Common-centroid: every slot is paired with its point mirror about the array centre and
    the pairs are handed out interleaved, in snake order from the bottom-left corner. Empty
    pairs go first, to the corners. One odd capacitor takes the centre slot of an odd by odd
    grid, and up to two more odd capacitors take the two triples around it.
    """
    letters = LETTERS[:len(counts)]
    total = sum(counts)

    # Fill row by row when no centroid is asked for
    if not centroid:
        rows, columns = shape(total, False)
        grid = [[DUMMY] * columns for _ in range(rows)]
        letters_in_order = "".join(letter * count for letter, count in zip(letters, counts))
        for index, letter in enumerate(letters_in_order):
            grid[index // columns][index % columns] = letter
        return ["".join(row) for row in grid]

    # Size the grid for the units and the reserved slots left empty
    centre, triples = odd_places(letters, counts)
    reserved = 1 + sum(len(triple) for triple in TRIPLES) if triples else int(centre is not None)
    used = 3 * len(triples) + int(centre is not None)
    rows, columns = shape(total + reserved - used, centre is not None or bool(triples), 3 if triples else 1)
    grid = [[DUMMY] * columns for _ in range(rows)]

    # Give the centre slot and the triples to the odd capacitors
    middle = (rows // 2, columns // 2)
    taken = {middle} if reserved else set()
    pairs = {letter: count // 2 for letter, count in zip(letters, counts)}
    if centre is not None:
        grid[middle[0]][middle[1]] = centre
    for index, triple in enumerate(TRIPLES if triples else ()):
        letter = triples[index] if index < len(triples) else DUMMY
        for column, row in triple:
            slot = (middle[0] + row, middle[1] + column)
            taken.add(slot)
            grid[slot[0]][slot[1]] = letter
        if letter != DUMMY:
            pairs[letter] -= 1

    # Hand out point-symmetric pairs in snake order
    snake = [(row, column) for row in range(rows)
             for column in (range(columns) if row % 2 == 0 else reversed(range(columns)))
             if (row, column) not in taken]
    position = {slot: index for index, slot in enumerate(snake)}
    firsts = [(row, column) for row, column in snake
              if position[(row, column)] < position[(rows - 1 - row, columns - 1 - column)]]
    order = [DUMMY] * (len(firsts) - sum(pairs.values())) + interleave(pairs)
    for (row, column), letter in zip(firsts, order):
        grid[row][column] = grid[rows - 1 - row][columns - 1 - column] = letter
    return ["".join(row) for row in grid]


def add_ring(rows, count):
    """Surround the rows with count rings of dummies."""
    width = len(rows[0]) + 2 * count
    return [DUMMY * width] * count + [DUMMY * count + row + DUMMY * count for row in rows] + [DUMMY * width] * count


def channels(count):
    """Routing channels of count rows, and the channel that each row reaches.

    A channel is named by the row below it (-1 for one below the first row). The channels
    lie symmetric about the middle, so the slots stay point-symmetric; where alternating
    rows would leave the first and last row without one, channels go outside them.
    """
    if count % 2 == 0:
        gaps = list(range(0, count - 1, 2))
    else:
        middle = count // 2
        gaps = [gap for gap in range(count - 1) if (middle - 1 - gap if gap < middle else gap - middle) % 2 == 0]
        if middle % 2 == 0:
            gaps = [-1, *gaps, count - 1]
    reach = [row if row in gaps else row - 1 for row in range(count)]
    return gaps, reach


def picture(rows):
    """The rows as printed: top row first."""
    return "\n".join(reversed(rows))


# Plan with coordinates

@dataclass
class Unit:
    name: str            # instance name in the netlist, without the X
    device: str          # letter, or '.' for a dummy
    row: int             # in the array with its ring
    column: int
    x: float             # capm's lower-left corner, um, before the tile is moved to the origin
    y: float
    top: str
    bottom: str
    index: int = 0       # ordinal among the capacitor's units (or the dummies)
    channel: int = None  # channel reached, by the core row below it
    up: bool = True      # channel above the unit

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass
class CapsPlan:
    cell: str
    w: float             # capm width (x), um
    h: float             # capm height (y), um
    rows: list           # letters with the ring, bottom row first
    ports: list
    nets: dict           # letter -> top net
    dummies: int
    centroid: bool = True
    units: list = field(default_factory=list)
    channels: dict = field(default_factory=dict)   # channel -> bottom y, um
    channel_height: float = 0.0

    model = MODEL

    def centres(self, array=False):
        """capm centres of every capacitor's units in database units, and of every slot under ARRAY."""
        centres = {}
        for unit in self.units:
            centre = (Fraction(2 * snap(unit.x) + snap(self.w), 2), Fraction(2 * snap(unit.y) + snap(self.h), 2))
            if unit.device != DUMMY:
                centres.setdefault(unit.device, []).append(centre)
            if array:
                centres.setdefault(ARRAY, []).append(centre)
        return centres

    def track(self, channel, net):
        """Bottom y of a net's track in a channel, um."""
        index = list(self.nets.values()).index(net)
        return self.channels[channel] + TRACK_START + index * TRACK_PITCH

    def picture(self):
        return picture(self.rows)


def unit_names(rows):
    """Stable names: a capacitor's units are numbered in slot order, dummies apart."""
    counters = {}
    names = []
    for row in rows:
        for letter in row:
            key = "dummy" if letter == DUMMY else letter
            counters[key] = counters.get(key, 0) + 1
            names.append((f"{key}{counters[key]}", counters[key]))
    return names


def dbu_um(value):
    return round(value * DBU, 6)


def place(cell, w, h, core, dummies, centroid=True):
    """Plan the array: slot corners, channels and the channel of every unit."""
    rows = add_ring(core, dummies)
    letters = sorted(set("".join(core)) - {DUMMY})
    nets = {letter: f"c{index}" for index, letter in enumerate(letters, start=1)}
    plan = CapsPlan(cell=cell, w=w, h=h, rows=rows, ports=[BOTTOM, *nets.values()], nets=nets, dummies=dummies,
                    centroid=centroid)
    gaps, reach = channels(len(core))
    tracks = len(nets)
    plan.channel_height = dbu_um(2 * snap(TRACK_START) + (tracks - 1) * snap(TRACK_PITCH) + snap(TRACK_WIDTH))

    # Stack the rows, with a channel or a unit gap above each
    y = 0
    bottoms = []
    if -1 in gaps and dummies == 0:
        plan.channels[-1] = 0.0
        y += snap(plan.channel_height)
    for index in range(len(rows)):
        bottoms.append(y)
        y += snap(h)
        if index - dummies in gaps:
            plan.channels[index - dummies] = dbu_um(y)
            y += snap(plan.channel_height)
        else:
            y += snap(UNIT_GAP)

    # Name the slots in row order
    pitch = snap(w) + snap(UNIT_GAP)
    names = iter(unit_names(rows))
    for row_index, row in enumerate(rows):
        core_row = row_index - dummies
        for column, letter in enumerate(row):
            name, index = next(names)
            unit = Unit(name, letter, row_index, column, dbu_um(column * pitch), dbu_um(bottoms[row_index]),
                        BOTTOM if letter == DUMMY else nets[letter], BOTTOM, index)
            if letter != DUMMY:
                unit.channel = reach[core_row]
                unit.up = reach[core_row] == core_row
            plan.units.append(unit)
    return plan


# Drawing

def cut(cell, x, y):
    """One via3 with its lower-left corner at (x, y) um."""
    size = RULES["via3.1"]
    return draw(cell, "via3", x, y, x + size, y + size)


def reach_track(cell, plan, unit):
    """Join a unit's top plate to its net's track: met4 straight on, or a met3 jumper under nearer tracks."""
    nets = list(plan.nets.values())
    index = nets.index(unit.top)
    bottom = plan.channels[unit.channel]
    channel_top = bottom + plan.channel_height
    track = plan.track(unit.channel, unit.top)
    track_via = track + (TRACK_WIDTH - RULES["via3.1"]) / 2
    enclosure, size = RULES["via3.5"], RULES["via3.1"]

    # Go up from the top edge, on the unit's left side
    if unit.up:
        x = unit.x
        if index == 0:
            draw(cell, "met4", x, unit.y + plan.h, x + STUB, track + TRACK_WIDTH)
            return
        draw(cell, "met4", x, unit.y + plan.h, x + STUB, bottom + LANDING)
        cut(cell, x + RULES["m4.3"], bottom + CLEAR + enclosure)
        draw(cell, "met3", x, bottom + CLEAR, x + STUB, track_via + size + enclosure)
        cut(cell, x + RULES["m4.3"], track_via)
        return

    # Go down from the bottom edge, on the unit's right side
    x = unit.x + plan.w - STUB
    if index == len(nets) - 1:
        draw(cell, "met4", x, track, x + STUB, unit.y)
        return
    draw(cell, "met4", x, channel_top - LANDING, x + STUB, unit.y)
    cut(cell, x + RULES["m4.3"], channel_top - CLEAR - enclosure - size)
    draw(cell, "met3", x, track_via - enclosure, x + STUB, channel_top - CLEAR)
    cut(cell, x + RULES["m4.3"], track_via)


def plate_groups(plan):
    """Rows that share one met3 sheet: those not split by a channel."""
    groups = [[0]]
    for index in range(1, len(plan.rows)):
        if index - 1 - plan.dummies in plan.channels:
            groups.append([])
        groups[-1].append(index)
    return groups


def label(cell, name, box, net):
    draw_box(cell, f"{name}_pin", box)
    cell.shapes(layer_index(cell.layout(), f"{name}_label")).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))


def drawn_centres(plan, top, leaf):
    """capm centres per capacitor from the placed instances, and of every slot under ARRAY, in database units."""
    slots = {(snap(unit.x), snap(unit.y)): unit for unit in plan.units}
    centres = {}
    for instance in top.each_inst():
        box = leaf.terminals["top"].transformed(instance.trans)
        unit = slots.pop((box.left, box.bottom))
        centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
        centres.setdefault(ARRAY, []).append(centre)
        if unit.device != DUMMY:
            centres.setdefault(unit.device, []).append(centre)
    if slots:
        raise ValueError(f"{len(slots)} slots have no unit drawn")
    return centres


def draw_caps(plan):
    """Draw a plan: units, plates, channels, straps and labels; the outline starts at 0, 0."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(plan.cell)
    leaf = unit_mim(layout, plan.w, plan.h)
    nets = list(plan.nets.values())
    enclosure = RULES["capm.3"]

    # Place the units and tie the dummies' top plates down
    for unit in plan.units:
        top.insert(db.CellInstArray(leaf.cell.cell_index(), db.Trans(snap(unit.x), snap(unit.y))))
        if unit.device == DUMMY:
            tie(top, unit.x, unit.y, plan.h)
    left = min(unit.x for unit in plan.units)
    right = max(unit.x for unit in plan.units) + plan.w

    # Draw a met3 sheet per group of rows and join the sheets by the rail on the left
    rail = left - UNIT_GAP - RAIL_WIDTH
    spans = []
    for group in plate_groups(plan):
        ys = [unit.y for unit in plan.units if unit.row in group]
        y0, y1 = min(ys) - enclosure, max(ys) + plan.h + enclosure
        draw(top, "met3", rail, y0, right + enclosure, y1)
        spans.append((y0, y1))
    spans += [(bottom, bottom + plan.channel_height) for bottom in plan.channels.values()]
    low, high = min(span[0] for span in spans), max(span[1] for span in spans)
    pins = {BOTTOM: [("met3", draw(top, "met3", rail, low, rail + RAIL_WIDTH, high))]}

    # Run a strap per top net right of the array
    for index, net in enumerate(nets):
        x = right + CLEAR + index * STRAP_PITCH
        pins[net] = [("met3", draw(top, "met3", x, low, x + STRAP_WIDTH, high))]

    # Run every net's track through every channel to its strap
    inset = (TRACK_WIDTH - RULES["via3.1"]) / 2
    for channel in plan.channels:
        for index, net in enumerate(nets):
            y = plan.track(channel, net)
            x = right + CLEAR + index * STRAP_PITCH
            draw(top, "met4", left, y, x + STRAP_WIDTH, y + TRACK_WIDTH)
            cut(top, x + (STRAP_WIDTH - RULES["via3.1"]) / 2, y + inset)

    # Join each unit to its track
    for unit in plan.units:
        if unit.device != DUMMY:
            reach_track(top, plan, unit)

    # Label every port on its strap
    for net, shapes in pins.items():
        label(top, "met3", shapes[0][1], net)

    # Check the centroids of the drawn capm against each other and the array centre
    if plan.centroid:
        check_centroids(drawn_centres(plan, top, leaf), argument="--count")

    # Move the outline's corner to the origin
    outline = top.bbox().enlarged(snap(MARGIN), snap(MARGIN))
    shift = db.Trans(-outline.left, -outline.bottom)
    top.transform(shift)
    outline = outline.transformed(shift)
    pins = {net: [(name, box.transformed(shift)) for name, box in shapes] for net, shapes in pins.items()}
    return Drawn(layout=layout, top=top, outline=outline, pins=pins, shift=shift)


# Tile

class CapsTile(Tile):
    """A planned capacitor array."""

    @property
    def drawn(self):
        if self._drawn is None:
            self._drawn = draw_caps(self.plan)
        return self._drawn

    def spice(self):
        return netlist.caps_subckt(self.plan, self.command)


def caps(unit=f"{KIND}:10x10", count="8+8", centroid=True, dummies=1, name="caps", pdk_root=None, pdk=None):
    """Plan an array of grounded MIM capacitors: A, B, C ... are c1, c2, c3 ..., every bottom plate is vss.

    Each capacitor is drawn as count units of the unit capm. With centroid, the units of every
    capacitor share one centroid at the array centre. dummies rings of dummy units, both
    plates on vss, surround the array.
    """
    check_kit(pdk_root, pdk)
    check_name(name)
    w, h = parse_unit(unit)
    counts = parse_count(count)
    check_dummies(dummies)
    if not isinstance(centroid, bool):
        raise BadInput("--centroid", f"{centroid!r} is not true or false")

    core = arrange(counts, centroid)
    plan = place(name, w, h, core, dummies, centroid)
    if centroid:
        check_centroids(plan.centres(array=True), argument="--count")

    command = (f"bhiquad tile caps --unit {KIND}:{w:g}x{h:g} --count {'+'.join(map(str, counts))} "
               + ("--centroid" if centroid else "--no-centroid") + f" --dummies {dummies} --name {name}")
    return CapsTile(plan, command, {BOTTOM: "GROUND"})
