# Grid tiler: slots, tracks and ring

from dataclasses import dataclass, field, replace

import klayout.db as db

from ..leaf import cut_row, draw, draw_box, layer_index, um_box, via_stack
from ..leaf.mos import END_CAP, HEAD, SOURCE_DRAIN, frame, unit_mos
from ..leaf.ring import KINDS, WIDTH as RING_WIDTH, guard_ring, margin
from ..pdk.sky130 import DBU, DEVICES, RULES, snap
from .pattern import DUMMY, check_centroids, group_positions

# Spacing between units, track sizes and clearances, in um
UNIT_GAP = 0.40
TRACK_WIDTH = 0.35
TRACK_PITCH = 0.70
STRAP_WIDTH = 0.40
STRAP_PITCH = 0.80
BAND_GAP = 0.35
ROW_GAP = 0.40
IMPLANT_GROW = 0.20
RING_CLEAR = 0.60
TERMINALS = ("d", "g", "s")

# Tap strips between rows. Magic's LU.2 and LU.3 allow 15 um from diffusion to a tap, so a
# tile with diffusion farther than LATCH_REACH from its ring gets a strip under every row
# but the first. TAP_CLEAR keeps the strip's implant off the row's implant and lvtn.
LATCH_REACH = 12.0
TAP_CLEAR = 0.40
TAP_GAP = 0.20
TAP_PITCH = RING_WIDTH + TAP_CLEAR + TAP_GAP - ROW_GAP - END_CAP


@dataclass
class Unit:
    name: str            # instance name in the netlist, without the X
    device: str          # letter, or '.' for a dummy
    row: int
    column: int
    x: float             # gate's lower-left corner, um, before the tile is moved to the origin
    y: float
    nets: dict           # terminal -> net
    index: int = 0       # ordinal among the device's units (or the dummies)

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass
class Plan:
    """Where every unit and track goes; drawing and netlisting both read this."""
    cell: str
    dev: str
    w: float             # unit width, um
    l: float
    rows: list
    ports: list
    rail: str
    ring: str
    units: list = field(default_factory=list)
    tracks: list = field(default_factory=list)   # per row: {net: centre y}
    groups: dict = None  # group -> letters of one device; None keeps every letter apart
    taps: bool = False   # a tap strip under every row but the first

    @property
    def model(self):
        return DEVICES[self.dev]["model"]

    def gate_centres(self):
        """Gate centres of every device's units, in database units."""
        centres = {}
        for unit in self.units:
            if unit.device != DUMMY:
                centres.setdefault(unit.device, []).append(
                    (snap(unit.x) + snap(self.l) // 2, snap(unit.y) + snap(self.w) // 2))
        return centres

    def group_centres(self):
        """Gate centres gathered per group, the units the centroid check compares."""
        return group_positions(self.gate_centres(), self.groups)


def unit_names(rows):
    """Stable names: a device's units are numbered in slot order, dummies apart.

    SPICE folds case, so a lower-case letter's units are named a_1, a_2 ... to keep them
    apart from A1, A2 ...
    """
    counters = {}
    names = []
    for row in rows:
        for letter in row:
            if letter == DUMMY:
                key = "dummy"
            else:
                key = letter if letter.isupper() else f"{letter}_"
            counters[key] = counters.get(key, 0) + 1
            names.append((f"{key}{counters[key]}", counters[key]))
    return names


def place(cell, dev, w, l, rows, nets, rail, ports, ring, groups=None):
    """Plan a tile. nets maps each device letter to its terminal nets; dummies go to the rail.

    Every row gets the same pitch, taken from the row with the most tracks, so the drawn
    slots form a regular grid and a pattern's centroids carry over to the drawing. With
    groups, the centroids are compared per group of letters instead of per letter.
    """
    plan = lay_out(Plan(cell=cell, dev=dev, w=w, l=l, rows=rows, ports=ports, rail=rail, ring=ring,
                        groups=groups), nets)

    # Redo a tile that is too large for its ring alone with tap strips
    if tap_reach(plan) > LATCH_REACH:
        plan = lay_out(replace(plan, units=[], tracks=[], taps=True), nets)
    check_centroids(plan.group_centres())
    return plan


def lay_out(plan, nets):
    """Fill an empty plan's units and tracks."""
    rows, rail, ports, w, l = plan.rows, plan.rail, plan.ports, plan.w, plan.l
    pitch_x = l + 2 * SOURCE_DRAIN + UNIT_GAP

    # Nets of every slot, and the track order of every row
    slots = []
    orders = []
    for row in rows:
        row_slots = [{t: rail for t in TERMINALS} if letter == DUMMY else dict(nets[letter]) for letter in row]
        # The rail always has a track, so the body port has a pin even without dummies
        used = {rail} | {net for slot in row_slots for net in slot.values()}
        orders.append([net for net in ports if net in used] + sorted(used - set(ports)))
        slots.append(row_slots)
    band = w + HEAD + BAND_GAP + TRACK_WIDTH / 2
    pitch_y = band + (max(len(order) for order in orders) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + ROW_GAP + END_CAP
    if plan.taps:
        pitch_y += TAP_PITCH

    # Units and tracks, row by row
    names = iter(unit_names(rows))
    for row_index, row in enumerate(rows):
        y = row_index * pitch_y
        for column, letter in enumerate(row):
            name, index = next(names)
            plan.units.append(Unit(name, letter, row_index, column, column * pitch_x, y,
                                   slots[row_index][column], index))
        plan.tracks.append({net: y + band + index * TRACK_PITCH for index, net in enumerate(orders[row_index])})
    return plan


def ring_inner(plan):
    """Inner edge of the ring's tap around units, tracks and strap columns, in um."""
    left = min(unit.x for unit in plan.units) - SOURCE_DRAIN
    right = max(unit.x for unit in plan.units) + plan.l + SOURCE_DRAIN
    top_y = max(centre for tracks in plan.tracks for centre in tracks.values()) + TRACK_WIDTH / 2
    return (left - RING_CLEAR, -END_CAP - RING_CLEAR, right + RING_CLEAR + len(straps(plan)) * STRAP_PITCH,
            top_y + RING_CLEAR)


def tap_strips(plan):
    """Bottom and top of every tap strip, in um; a strip spans the ring's inner width."""
    if not plan.taps:
        return []
    spans = []
    for row_index in range(1, len(plan.rows)):
        top = min(unit.y for unit in plan.units if unit.row == row_index) - TAP_CLEAR
        spans.append((top - RING_WIDTH, top))
    return spans


def tap_reach(plan):
    """Largest distance from any unit's diffusion to the ring's tap or a strip, in um.

    The ring's sides and the strips are straight, so the distance from a point is the least
    of its distances in x and in y, and each axis can be taken apart: the deepest point of a
    diffusion lies nearest the middle between the taps on either side of it.
    """
    x0, y0, x1, y1 = ring_inner(plan)
    strips = tap_strips(plan)
    floors = [y0] + [top for _, top in strips]
    ceilings = [y1] + [bottom for bottom, _ in strips]

    def deepest(low, high, inner_low, inner_high):
        point = min(max((inner_low + inner_high) / 2, low), high)
        return min(point - inner_low, inner_high - point)

    reach = 0.0
    for unit in plan.units:
        below = max(floor for floor in floors if floor <= unit.y)
        above = min(ceiling for ceiling in ceilings if ceiling >= unit.y + plan.w)
        reach = max(reach, min(deepest(unit.x - SOURCE_DRAIN, unit.x + plan.l + SOURCE_DRAIN, x0, x1),
                               deepest(unit.y, unit.y + plan.w, below, above)))
    return reach


def straps(plan):
    """Nets other than the rail that have tracks in more than one row; each gets a met3 strap."""
    rows = {}
    for row_index, tracks in enumerate(plan.tracks):
        for net in tracks:
            if net != plan.rail:
                rows.setdefault(net, []).append(row_index)
    return [net for net in plan.ports if len(rows.get(net, [])) > 1] + \
        sorted(net for net in rows if len(rows[net]) > 1 and net not in plan.ports)


@dataclass
class Drawn:
    layout: db.Layout
    top: db.Cell
    outline: db.Box
    pins: dict           # port -> [(layer name, Box)]
    shift: db.Trans      # from the plan's frame to the drawn one


def draw_plan(plan):
    """Draw a plan: units, implants, straps, tracks, ring, labels; the outline starts at 0, 0."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(plan.cell)
    polarity = DEVICES[plan.dev]["polarity"]
    leaf = unit_mos(layout, plan.dev, plan.w, plan.l)
    _, _, _, terminals = frame(plan.w, plan.l)

    # Units and their straps
    for unit in plan.units:
        top.insert(db.CellInstArray(leaf.cell.cell_index(), db.Trans(snap(unit.x), snap(unit.y))))
        tracks = plan.tracks[unit.row]
        for terminal in TERMINALS:
            x0, y0, x1, _ = terminals[terminal]
            centre = tracks[unit.nets[terminal]]
            draw(top, "met1", unit.x + x0, unit.y + y0, unit.x + x1, centre + TRACK_WIDTH / 2)
            via_stack(top, unit.x + x0, centre - TRACK_WIDTH / 2, unit.x + x1, centre + TRACK_WIDTH / 2)

    # Implant and threshold marker over each row
    left = min(unit.x for unit in plan.units) - SOURCE_DRAIN
    right = max(unit.x for unit in plan.units) + plan.l + SOURCE_DRAIN
    implant = "nsdm" if polarity == "n" else "psdm"
    for row_index in range(len(plan.rows)):
        y = min(unit.y for unit in plan.units if unit.row == row_index)
        grow = IMPLANT_GROW
        draw(top, implant, left - grow, y - grow, right + grow, y + plan.w + grow)
        draw(top, "lvtn", left - grow, y - END_CAP - grow, right + grow, y + plan.w + HEAD + grow)

    # Ring around units and tracks
    joined = straps(plan)
    columns = {net: right + RING_CLEAR + index * STRAP_PITCH for index, net in enumerate(joined)}
    inner = ring_inner(plan)
    ring, outline = guard_ring(top, plan.ring, *inner)

    # Tap strips under the upper rows, merged with the ring's sides
    enclosure = RULES["licon.7"]
    grow = RULES["nsd.5a"]
    for y0, y1 in tap_strips(plan):
        for name in ("tap", "li", "met1"):
            draw(top, name, inner[0] - RING_WIDTH, y0, inner[2] + RING_WIDTH, y1)
        cuts = (inner[0] + enclosure, y0 + enclosure, inner[2] - enclosure, y1 - enclosure)
        cut_row(top, "licon", *cuts, RULES["licon.1"], RULES["licon.2"])
        cut_row(top, "mcon", *cuts, RULES["ct.1"], RULES["ct.2"])
        draw(top, KINDS[plan.ring]["implant"], inner[0] - RING_WIDTH - grow, y0 - grow,
             inner[2] + RING_WIDTH + grow, y1 + grow)

    # Tracks: the rail reaches the ring on both sides, the others span their straps
    pins = {}
    for row_index, tracks in enumerate(plan.tracks):
        for net, centre in tracks.items():
            y0, y1 = centre - TRACK_WIDTH / 2, centre + TRACK_WIDTH / 2
            if net == plan.rail:
                x0, x1 = inner[0] - RING_WIDTH, inner[2] + RING_WIDTH
                via_stack(top, x0, y0, x0 + RING_WIDTH, y1)
                via_stack(top, x1 - RING_WIDTH, y0, x1, y1)
            else:
                xs = [unit.x + terminals[t][i] for unit in plan.units if unit.row == row_index
                      for t in TERMINALS if unit.nets[t] == net for i in (0, 2)]
                x0, x1 = min(xs), max(xs)
                if net in columns:
                    x1 = columns[net] + STRAP_WIDTH
                    via_stack(top, columns[net], y0, x1, y1, bottom="met2", top="met3")
            track = draw(top, "met2", x0, y0, x1, y1)
            if net in plan.ports and net not in pins:
                draw_box(top, "met2_pin", track)
                top.shapes(layer_index(layout, "met2_label")).insert(
                    db.Text(net, db.Trans(track.left + snap(TRACK_WIDTH / 2), track.center().y)))
                pins[net] = [("met2", track)]

    # Straps join a net's tracks across rows
    for net, x in columns.items():
        centres = [tracks[net] for tracks in plan.tracks if net in tracks]
        draw(top, "met3", x, min(centres) - TRACK_WIDTH / 2, x + STRAP_WIDTH, max(centres) + TRACK_WIDTH / 2)

    missing = [port for port in plan.ports if port not in pins]
    if missing:
        raise ValueError(f"ports without a track: {', '.join(missing)}")

    # Move the outline's corner to the origin
    shift = db.Trans(-outline.left, -outline.bottom)
    top.transform(shift)
    outline = outline.transformed(shift)
    pins = {net: [(name, box.transformed(shift)) for name, box in shapes] for net, shapes in pins.items()}
    return Drawn(layout=layout, top=top, outline=outline, pins=pins, shift=shift)
