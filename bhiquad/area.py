# Area from planned tile outlines

import math
from dataclasses import dataclass, replace
from functools import lru_cache

from .errors import BadInput
from .leaf.mim import KIND
from .pdk.sky130 import DBU, MIM_DENSITY
from .tile import array, caps, pair
from .tile.caps import MAX_SIDE, MAX_UNITS as MAX_CAP_UNITS
from .tile.route import CHANNEL_CLEAR, TILE_GAP, TRUNK_PITCH, trunk_nets

# Transconductors of the biquad: bias kind, the net on gate A of each pair, and each pair's
# (inverting, non-inverting) outputs. The servo is taken as a bank of two pairs on the main diode.
TRANSCONDUCTORS = {
    "ota1": ("main", ["v1"], [("vcm", "v2")]),
    "ota2": ("main", ["v2", "v2"], [("v1", "v3"), ("vcm", "out")]),
    "ota3": ("q", ["v3", "v3"], [("v3", "v1"), ("out", "vcm")]),
    "servo": ("main", ["v3", "vs"], [("v3", "vcm"), ("vcm", "vcm")]),
}
PORTS = ["vdd", "vss", "vcm", "ib", "iq", "iref", "v1", "v2", "v3", "out"]
BIAS = {"main": "ib", "q": "qtail"}

# Translinear loop: drain, gate and source of each device
TRANSLINEAR = [("tl_ib", "tl_ib", "vss"), ("iref", "iref", "vss"), ("iq", "tl_ib", "tl_src"),
               ("tl_out", "iref", "tl_src"), ("tl_src", "iq", "vss"), ("tl_ib", "ib", "vss")]

# Square MIM units tried, smallest first, um
MIM_SIDES = (10.0, 15.0, 20.0, 25.0, MAX_SIDE)

# Shelf widths tried between the widest tile and all tiles in one row
PACKING_STEPS = 200

LETTERS = [chr(ord("A") + k) for k in range(26)] + [chr(ord("a") + k) for k in range(26)]


def um(value):
    return value * DBU


def outline(tile):
    box = tile.drawn.outline
    return um(box.width()), um(box.height())


def channel(nets):
    """Width of a trunk channel of so many nets, with its clearance, as route.assemble draws it."""
    return CHANNEL_CLEAR + nets * TRUNK_PITCH


def half_width(device):
    """The unit of an array that draws each device as two units side by side."""
    return replace(device, w=device.w / 2, series=1, parallel=1)


def default_sizes():
    # Import here, because the sizing imports this module
    from .sizing import Sizes
    return Sizes()


def units_of(device, unit):
    """Units of equal gate area that a device takes, at least one."""
    return max(1, math.ceil(device.area / (unit.w * unit.l) - 1e-9))


# The bank

def bank_parts(outputs="+2,-2", sizes=None, name="mo_ota"):
    """The bank's tiles and their connections, planned as bhiquad.circuits.mo_ota plans them."""
    # Import here, because the bank's module imports the sizing, which imports this one
    from .circuits.mo_ota import bank_parts as planned, parse_outputs

    plus, minus = parse_outputs(outputs)
    return planned(plus, minus, sizes or default_sizes(), name)


def bank_area(outputs="+2,-2", sizes=None):
    """Area of one bank in um2: its tiles stacked with the ring gap, and the trunk channel
    right of the widest tile, without assembling the bank."""
    parts, ports = bank_parts(outputs, sizes)
    return stacked([outline(tile) for tile, _ in parts], len(trunk_nets(parts, ports)))


def stacked(sides, nets):
    """Area of tiles of (width, height) stacked with the ring gap, and a trunk channel of so many
    nets right of the widest."""
    width = max(w for w, _ in sides) + channel(nets)
    height = sum(h for _, h in sides) + (len(sides) - 1) * TILE_GAP
    return width * height


# The biquad's arrays

def two_rows(counts):
    """Two rows, the second the first turned end for end, with a dummy column at each end; each
    device takes half its units (rounded up) in each row, so its centroid is the array's centre."""
    first = "".join(letter * math.ceil(count / 2) for letter, count in counts)
    return [f".{first}.", f".{first[::-1]}."]


def mirrored_row(counts):
    """One row of each device's units, then the same turned end for end."""
    half = "".join(letter * count for letter, count in counts)
    return half + half[::-1]


def device_array(unit, devices, name, rows_of, **kit):
    """An array tile of devices given as (drain, gate, source, units); ports are every net."""
    if len(devices) > len(LETTERS):
        raise BadInput("sizes", f"{name} needs {len(devices)} devices, more than one array's {len(LETTERS)}")
    nets = {}
    counts = []
    for letter, (drain, gate, source, count) in zip(LETTERS, devices):
        nets[letter] = {"d": drain, "g": gate, "s": source}
        counts.append((letter, count))
    rail = "vss" if unit.polarity == "n" else "vdd"
    ports = [rail] + sorted({net for terminals in nets.values() for net in terminals.values()} - {rail})
    return array(dev=unit.dev, w=unit.w, l=unit.l, rows=rows_of(counts), nets=nets, ports=ports, name=name,
                 dummies=0 if rows_of is two_rows else 1, **kit)


def chain_array(device, chains, name, **kit):
    """Series chains of a load's units, one row per position in the chain, rows alternating in
    order and reversed, as the bank's load tile places them. chains: (top net, gate net)."""
    if len(chains) * device.series > len(LETTERS):
        raise BadInput("sizes", f"{name} needs {len(chains) * device.series} units, more than one array's "
                       f"{len(LETTERS)}")
    nets, groups, rows = {}, {}, []
    for position in range(device.series):
        row = []
        for index, (top, gate) in enumerate(chains):
            letter = LETTERS[position * len(chains) + index]
            source = "vdd" if position == 0 else f"{top}_{position}"
            drain = top if position == device.series - 1 else f"{top}_{position + 1}"
            nets[letter] = {"d": drain, "g": gate, "s": source}
            groups.setdefault(top, []).append(letter)
            row.append(letter)
        row = "".join(row) if position % 2 == 0 else "".join(reversed(row))
        rows.append(f".{row}.")
    ports = ["vdd"] + sorted({gate for _, gate in chains}) + [top for top, _ in chains]
    return array(dev=device.dev, w=device.w, l=device.l, rows=rows, nets=nets, ports=ports, name=name,
                 dummies=0, groups=groups, **kit)


def biquad_tiles(sizes, **kit):
    """The floorplan's transistor tiles: one array a device kind across every transconductor, and a
    pair tile per pair. Returns (tile, connections) in the order route.assemble takes them."""
    tails, tail_cascodes, ncascodes, pcascodes = [], [], [], []
    main_loads, q_loads, pairs = [], [], []
    unit = half_width(sizes.diode)

    # Every tail-array device sits under a cascode of as many units on vct
    def tail(drain, gate, units, top):
        tails.append((drain, gate, "vss", units))
        tail_cascodes.append((top, "vct", drain, units))
    tail("z", "ib", units_of(sizes.diode, unit), "ib")
    tail("zq", "qtail", units_of(sizes.q_diode, unit), "qtail")

    # One bias diode for vct, like the main diode's cascode, because every tail's drain sits at one voltage
    tail_cascodes.append(("vct", "vct", "ts", units_of(sizes.diode, unit)))

    for name, (kind, inputs, outputs) in TRANSCONDUCTORS.items():
        bias = BIAS[kind]
        copy = sizes.tail if kind == "main" else sizes.q_diode
        loads = main_loads if kind == "main" else q_loads

        # Reference branch: sink, the three cascodes and the load reference
        tail(f"{name}_q1", bias, units_of(copy, unit) // 2 if kind == "main" else 1, f"{name}_q2")
        ncascodes.append((f"{name}_x", f"{name}_vcn", f"{name}_q2", 1))
        pcascodes.append((f"{name}_x", f"{name}_vcp", f"{name}_w", 1))
        loads.append((f"{name}_w", f"{name}_x"))

        # Cascode-bias diodes of the cascodes' own size
        ncascodes.append((f"{name}_vcn", f"{name}_vcn", f"{name}_ns", 1))
        pcascodes.append((f"{name}_vcp", f"{name}_vcp", f"{name}_ps", 1))

        # Pairs with their tails, cascodes and loads
        for k, (gate, (inverting, noninverting)) in enumerate(zip(inputs, outputs), start=1):
            source = f"{name}_s{k}"
            tail(f"{name}_t{k}", bias, units_of(copy, unit), source)
            pairs.append((f"{name}_pair{k}", {"vss": "vss", "s": source, "ga": gate, "gb": "vcm",
                                              "da": f"{name}_da{k}", "db": f"{name}_db{k}"}))
            for side, out in (("a", inverting), ("b", noninverting)):
                ncascodes.append((out, f"{name}_vcn", f"{name}_d{side}{k}", 1))
                pcascodes.append((out, f"{name}_vcp", f"{name}_l{side}{k}", 1))
                loads.append((f"{name}_l{side}{k}", f"{name}_x"))

    translinear = [(*nets, 1) for nets in TRANSLINEAR]
    tiles = [
        device_array(unit, tails, "biquad_tails", two_rows, **kit),
        device_array(half_width(sizes.tail_cascode), tail_cascodes, "biquad_tcascode", two_rows, **kit),
        device_array(half_width(sizes.translinear), translinear, "biquad_translinear", mirrored_row, **kit),
        device_array(half_width(sizes.cascode), ncascodes, "biquad_ncascode", mirrored_row, **kit),
        device_array(half_width(sizes.load_cascode), pcascodes, "biquad_pcascode", mirrored_row, **kit),
        chain_array(sizes.load, main_loads, "biquad_loads", **kit),
        chain_array(sizes.q_load, q_loads, "biquad_qloads", **kit),
    ]
    parts = [(tile, {port: port for port in tile.plan.ports}) for tile in tiles]
    device = sizes.pair
    for name, connections in pairs:
        tile = pair(dev=device.dev, w=device.w, l=device.l, pattern="ABBA/BAAB", dummies=1, name=name, **kit)
        parts.append((tile, connections))
    return parts


def mim_array(c, servo_c, **kit):
    """The MIM array: the three integrator capacitors and the servo's in one common-centroid tile,
    in the smallest square unit whose counts fit one array. Each count is rounded up to even."""
    for side in MIM_SIDES:
        unit_c = MIM_DENSITY * side * side
        counts = [2 * math.ceil(value / unit_c / 2 - 1e-9) for value in (c, c, c, servo_c)]
        if sum(counts) <= MAX_CAP_UNITS:
            return caps(unit=f"{KIND}:{side:g}x{side:g}", count="+".join(map(str, counts)), dummies=1,
                        name="biquad_caps", **kit)
    raise BadInput("--c", f"{c:g} F needs more than {MAX_CAP_UNITS} units of {MAX_SIDE:g} um")


# Packing

def shelves(boxes, limit):
    """Rows of boxes (width, height, riser), tallest first, each filled up to limit.

    A box that another box follows in its row gets a riser channel on its right for its own
    ports, because its tracks cannot pass the next tile. Returns the widest row and the height.
    """
    rows = []
    for width, height, riser in sorted(boxes, key=lambda box: (-box[1], -box[0])):
        if rows and rows[-1]["width"] + TILE_GAP + rows[-1]["riser"] + width <= limit:
            row = rows[-1]
            row["width"] += row["riser"] + TILE_GAP + width
            row["riser"] = riser
        else:
            rows.append({"width": width, "height": height, "riser": riser})
    widest = max(row["width"] for row in rows)
    return widest, sum(row["height"] for row in rows) + (len(rows) - 1) * TILE_GAP


def pack(parts, ports):
    """Least area of the tiles in shelves with the block's trunk channel on the right, and its sides."""
    boxes = []
    for tile, connections in parts:
        width, height = outline(tile)
        boxes.append((width, height, channel(len(set(connections.values())))))
    trunks = channel(len(trunk_nets(parts, ports)))
    narrowest = max(width for width, _, _ in boxes)
    widest = sum(width + riser + TILE_GAP for width, _, riser in boxes)
    best = None
    for step in range(PACKING_STEPS + 1):
        limit = narrowest + (widest - narrowest) * step / PACKING_STEPS
        width, height = shelves(boxes, limit)
        area = (width + trunks) * height
        if best is None or area < best[0]:
            best = (area, width + trunks, height)
    return best


@dataclass(frozen=True)
class Area:
    area: float           # um2
    transistors: float    # packed transistor tiles with their routing, um2
    transistor_sides: tuple
    mim: float            # um2
    mim_sides: tuple


@lru_cache(maxsize=None)
def biquad_area(sizes, c, servo_c, pdk_root=None, pdk=None):
    """The biquad's area: the larger of the packed transistor tiles with their routing and the MIM
    array, which lies over them."""
    kit = {"pdk_root": pdk_root, "pdk": pdk}
    transistors, width, height = pack(biquad_tiles(sizes, **kit), PORTS)
    mim_width, mim_height = outline(mim_array(c, servo_c, **kit))
    mim = mim_width * mim_height
    return Area(max(transistors, mim), transistors, (width, height), mim, (mim_width, mim_height))
