# Area from planned tile outlines

import importlib
import math
from dataclasses import dataclass, replace
from functools import lru_cache

from .errors import BadInput
from .leaf.mim import KIND
from .pdk.sky130 import DBU, DEVICES, GRID, MIM_DENSITY
from .tile import array, caps, pair
from .tile.array import MAX_ROWS
from .tile.base import MAX_UNIT_W
from .tile.caps import MAX_SIDE, MAX_UNITS as MAX_CAP_UNITS
from .tile.route import CHANNEL_CLEAR, TILE_GAP, TRUNK_PITCH, trunk_nets

# Transconductors of the biquad: bias kind, the net on gate A of each pair, and each pair's
# (inverting, non-inverting) outputs. The servo has tiles of its own.
TRANSCONDUCTORS = {
    "ota1": ("main", ["v1"], [("vcm", "v2")]),
    "ota2": ("main", ["v2", "v2"], [("v1", "v3"), ("vcm", "out")]),
    "ota3": ("q", ["v3", "v3"], [("v3", "v1"), ("out", "vcm")]),
}
PORTS = ["vdd", "vss", "vcm", "ib", "iq", "iref", "v1", "v2", "v3", "out"]
BIAS = {"main": "ib", "q": "qtail"}

# Translinear loop: drain, gate and source of each device
TRANSLINEAR = [("tl_ib", "tl_ib", "vss"), ("iref", "iref", "vss"), ("iq", "tl_ib", "tl_src"),
               ("tl_out", "iref", "tl_src"), ("tl_src", "iq", "vss"), ("tl_ib", "ib", "vss")]

# Square MIM units tried, smallest first, um
MIM_SIDES = (10.0, 15.0, 20.0, 25.0, MAX_SIDE)

# Servo capacitor tiles, at most this many rows and fingers a row
MOS_ROWS = 16
MOS_ROW_FINGERS = 32

# Columns of units side by side in a tile of series chains, tried for the least outline
CHAIN_COLUMNS = (1, 2, 3, 4)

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
    gates = sorted({gate for _, gate in chains})
    ports = ["vdd"] + gates + [top for top, _ in chains if top not in gates]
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

    servo, servo_loads = servo_tiles(sizes, **kit)
    main_loads += servo_loads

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
    return parts + servo


# The servo

def circuit(name):
    # Import here, because the circuits package imports the bank, which imports the sizing and this
    # module. The package's names servo and clamp are functions, so the modules come from the import system.
    return importlib.import_module(f".circuits.{name}", __package__)


def fingers_of(width):
    """Fingers of one unit: the fewest of at most the leaf's widest finger that divide it on the grid."""
    count = max(1, math.ceil(width / MAX_UNIT_W - 1e-9))
    while not math.isclose(round(width / count / GRID) * GRID, width / count, abs_tol=1e-9):
        count += 1
    return count


def servo_capacitor_tiles(servo_c, **kit):
    """The servo capacitor's nfet units, as many as the servo draws, each split into fingers and
    shared out evenly over as few tiles of MOS_ROWS rows of at most MOS_ROW_FINGERS fingers as hold them."""
    servo = circuit("servo")
    width, length = servo.CAPACITOR_UNIT
    per_unit = fingers_of(width)
    fingers = per_unit * servo.capacitor_units(servo_c)
    count = math.ceil(fingers / (MOS_ROWS * MOS_ROW_FINGERS))
    each = math.ceil(fingers / count)
    rows = min(MOS_ROWS, each)
    nets = {"A": {"d": "vss", "g": "servo_vs", "s": "vss"}}
    tiles = []
    for index in range(count):
        # Fill the last row with dummies, so the tile holds exactly its share of fingers
        share = min(each, fingers - index * each)
        slots = ("A" * share).ljust(rows * math.ceil(each / rows), ".")
        pattern = [slots[k:k + len(slots) // rows] for k in range(0, len(slots), len(slots) // rows)]
        tile = array(dev="nfet_01v8_lvt", w=width / per_unit, l=length, rows=pattern, nets=nets,
                     ports=["vss", "servo_vs"], name=f"servo_cap{index + 1}", dummies=0, **kit)
        tiles.append((tile, {"vss": "vss", "servo_vs": "servo_vs"}))
    return tiles


def servo_parts():
    """The drawn servo and its clamp as the floorplan takes them, nets named as the biquad sees them.

    Returns (units, chains, output pair, load): units maps a unit (dev, W, L) to its devices
    (drain, gate, source, units); chains maps a unit to its series chains (label, source, drain,
    gate, units); the output pair is (dev, W, L, units a side, connections); load is the load's
    (dev, W, L, series) and its chains (drain, gate). Each cascoded stage's units share one middle
    net here, where the servo's netlist gives every unit its own.
    """
    servo, clamp = circuit("servo"), circuit("clamp")
    nfet, pfet = "nfet_01v8_lvt", "pfet_01v8_lvt"
    units, chains = {}, {}

    def cascoded(label, gate, drain, count, unit, cascode):
        middle = f"servo_{label}_m"
        units.setdefault((nfet, *unit), []).append((middle, gate, "vss", count))
        units.setdefault((nfet, *cascode), []).append((drain, "vct", middle, count))

    def series(label, source, drain, gate, kind, width, length, count):
        chains.setdefault((kind, width, length), []).append((f"servo_{label}", source, drain, gate, count))

    # Integral side: diode, tails and sinks, the integral pair and its mirror
    unit, cascode = servo.UNIT, servo.UNIT_CASCODE
    cascoded("diode", "servo_ib", "servo_ib", servo.DIODE_UNITS, unit, cascode)
    cascoded("integral_tail", "servo_ib", "servo_it", servo.INTEGRAL_TAIL_UNITS, unit, cascode)
    cascoded("proportional_tail", "servo_ib", "servo_pt", servo.PROPORTIONAL_TAIL_UNITS, unit, cascode)
    cascoded("proportional_sink", "servo_ib", "servo_lr", servo.PROPORTIONAL_TAIL_UNITS // 2, unit, cascode)
    width, length, count = servo.INTEGRAL_PAIR
    for k in range(1, servo.INTEGRAL_PAIR_CHAINS + 1):
        series(f"integral_a{k}", "servo_it", "servo_im", "v3", nfet, width, length, count)
        series(f"integral_b{k}", "servo_it", "servo_vs", "vcm", nfet, width, length, count)
    width, length, count = servo.INTEGRAL_MIRROR
    series("integral_mirror", "vdd", "servo_im", "servo_im", pfet, width, length, count)
    series("integral_copy", "vdd", "servo_vs", "servo_im", pfet, width, length, count)

    # Proportional pair
    width, length = servo.PROPORTIONAL_PAIR
    series("proportional_a", "servo_pt", "vcm", "vcm", nfet, width, length, 1)
    series("proportional_b", "servo_pt", "v3", "v3", nfet, width, length, 1)

    # Output side: diode, tail and the load reference's sink
    unit, cascode = servo.OUTPUT_UNIT, servo.OUTPUT_CASCODE
    cascoded("output_diode", "servo_ibo", "servo_ibo", servo.OUTPUT_DIODE_UNITS, unit, cascode)
    cascoded("output_tail", "servo_ibo", "servo_ot", servo.OUTPUT_TAIL_UNITS, unit, cascode)
    cascoded("output_sink", "servo_ibo", "servo_lr", servo.OUTPUT_SINK_UNITS, unit, cascode)
    width, length = servo.OUTPUT_PAIR
    output_pair = (nfet, width * servo.OUTPUT_PAIR_UNITS, length, servo.OUTPUT_PAIR_UNITS,
                   {"vss": "vss", "s": "servo_ot", "ga": "vcm", "gb": "servo_vs", "da": "vcm", "db": "v3"})

    # Clamp: each edge's tail and sink, its pair, mirror and output
    unit, cascode = clamp.UNIT, clamp.UNIT_CASCODE
    width, length = clamp.PAIR
    for edge in ("upper", "lower"):
        common, mirror, switch = f"servo_{edge}_common", f"servo_{edge}_mirror", f"servo_{edge}_switch"
        cascoded(f"{edge}_tail", "servo_ib", common, clamp.TAIL_UNITS, unit, cascode)
        cascoded(f"{edge}_sink", "servo_ib", switch, clamp.SINK_UNITS, unit, cascode)
        mirror_width, mirror_length, mirror_count = clamp.MIRROR
        series(f"{edge}_mirror_diode", "vdd", mirror, mirror, pfet, mirror_width, mirror_length, mirror_count)
        series(f"{edge}_mirror_copy", "vdd", switch, mirror, pfet, mirror_width, mirror_length, mirror_count)
    series("upper_sense", "servo_upper_common", "servo_upper_mirror", "servo_vs", nfet, width, length,
           clamp.UPPER_CHAIN)
    series("upper_reference", "servo_upper_common", "vdd", "vcm", nfet, width, length, 1)
    series("lower_sense", "servo_lower_common", "vdd", "servo_vs", nfet, width, length, 1)
    series("lower_reference", "servo_lower_common", "servo_lower_mirror", "vcm", nfet, width, length,
           clamp.LOWER_CHAIN)
    width, length, count = clamp.UPPER_OUTPUT
    series("upper_output", "vss", "servo_vs", "servo_upper_switch", nfet, width, length, count)
    width, length = clamp.LOWER_OUTPUT
    units.setdefault((nfet, width, length), []).append(("vdd", "servo_lower_switch", "servo_vs", 1))

    # Load and its reference
    width, length, count = servo.LOAD
    load = ((pfet, width, length, count), [("servo_lr", "servo_lr"), ("v3", "servo_lr")])
    return units, chains, output_pair, load


def servo_tiles(sizes, **kit):
    """The servo's tiles: one array a unit size of its cascoded stages, tiles of its series chains,
    its output pair, and its capacitor apart. Returns (tile, connections) pairs and the load's chains,
    which join the main loads' array where the load is of their size."""
    # Import here, because the sizing imports this module
    from .sizing import Device

    units, chains, output_pair, load = servo_parts()
    parts = []
    for index, ((dev, width, length), devices) in enumerate(sorted(units.items()), 1):
        tile = device_array(Device(dev, width, length), devices, f"servo_units{index}", two_rows, **kit)
        parts.append((tile, {port: port for port in tile.plan.ports}))
    for index, ((dev, width, length), listed) in enumerate(sorted(chains.items()), 1):
        parts += series_tiles(dev, width, length, listed, f"servo_chains{index}_", **kit)
    dev, width, length, count, connections = output_pair
    if count % 4:
        raise BadInput("servo", f"an output pair of {count} units a side has no ABBA/BAAB pattern")
    tile = pair(dev=dev, w=width, l=length, pattern="/".join(["ABBA/BAAB"] * (count // 4)), dummies=1,
                name="servo_output_pair", **kit)
    parts.append((tile, connections))

    (dev, width, length, count), load_chains = load
    device = Device(dev, width, length, count)
    if device == sizes.load:
        return parts, load_chains
    tile = chain_array(device, load_chains, "servo_loads", **kit)
    parts.append((tile, {port: port for port in tile.plan.ports}))
    return parts, []


def series_tiles(dev, width, length, chains, name, **kit):
    """Chains of series units, each cut into columns of at most MAX_ROWS units, one row per place in the
    column and each row's columns in the order of the one below turned end for end. Columns share out
    over as few tiles as the letters allow, at the count side by side that gives the least outline.

    chains: (label, source net, drain net, gate net, units). The units between are nets label_1 ...
    The chains' units form one group in each tile, because they are not matched to each other.
    """
    columns = []
    for label, source, drain, gate, count in chains:
        nodes = [source] + [f"{label}_{k}" for k in range(1, count)] + [drain]
        places = [(nodes[k + 1], gate, nodes[k]) for k in range(count)]
        columns += [places[k:k + MAX_ROWS] for k in range(0, count, MAX_ROWS)]
    rail = "vss" if DEVICES[dev]["polarity"] == "n" else "vdd"
    best = None
    for side in CHAIN_COLUMNS:
        tiles = chain_tiles(dev, width, length, columns, side, name, rail, **kit)
        size = sum(w * h for w, h in (outline(tile) for tile, _ in tiles))
        if best is None or size < best[0]:
            best = (size, tiles)
    return best[1]


def chain_tiles(dev, width, length, columns, side, name, rail, **kit):
    """Tiles of at most side series columns each, and at most one array's letters."""
    remaining = list(columns)
    tiles = []
    while remaining:
        taken, letters = [], 0
        while remaining and len(taken) < side and letters + len(remaining[0]) <= len(LETTERS):
            letters += len(remaining[0])
            taken.append(remaining.pop(0))

        # Place column by column, a dummy where a column is shorter than the tallest
        nets, free = {}, iter(LETTERS)
        placed = [["."] * len(taken) for _ in range(max(len(column) for column in taken))]
        for position, column in enumerate(taken):
            for place, (drain, gate, source) in enumerate(column):
                letter = next(free)
                nets[letter] = {"d": drain, "g": gate, "s": source}
                placed[place][position] = letter
        rows = [".{}.".format("".join(row if place % 2 == 0 else row[::-1])) for place, row in enumerate(placed)]

        ports = [rail] + sorted({net for terminals in nets.values() for net in terminals.values()} - {rail})
        tile = array(dev=dev, w=width, l=length, rows=rows, nets=nets, ports=ports, name=f"{name}{len(tiles) + 1}",
                     dummies=0, groups={"chains": sorted(nets)}, **kit)
        tiles.append((tile, {port: port for port in ports}))
    return tiles


def mim_array(c, **kit):
    """The MIM array: the three integrator capacitors in one common-centroid tile, in the smallest
    square unit whose counts fit one array. Each count is rounded up to even."""
    for side in MIM_SIDES:
        unit_c = MIM_DENSITY * side * side
        counts = [2 * math.ceil(value / unit_c / 2 - 1e-9) for value in (c, c, c)]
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
    transistors: float    # packed transistor tiles with their routing, um2, the servo capacitor's included
    transistor_sides: tuple
    mim: float            # um2
    mim_sides: tuple
    servo_capacitor: float = 0.0    # outlines of the servo capacitor's tiles, um2
    servo_units: int = 0            # the servo capacitor's units
    servo: float = 0.0              # outlines of the servo's transistor tiles, its load chains left out, um2


@lru_cache(maxsize=None)
def biquad_area(sizes, c, servo_c, pdk_root=None, pdk=None):
    """The biquad's area: the larger of the packed transistor tiles with their routing and the MIM
    array, which lies over them.

    The servo capacitor's MOS tiles are packed with the other transistor tiles, each in its own
    ring and at the same tile gap and riser channel as every array tile.
    """
    kit = {"pdk_root": pdk_root, "pdk": pdk}
    capacitor = servo_capacitor_tiles(servo_c, **kit)
    tiles = biquad_tiles(sizes, **kit)
    transistors, width, height = pack(tiles + capacitor, PORTS)
    mim_width, mim_height = outline(mim_array(c, **kit))
    mim = mim_width * mim_height

    def covered(parts):
        return sum(w * h for w, h in (outline(tile) for tile, _ in parts))
    servo = covered([part for part in tiles if part[0].plan.cell.startswith("servo_")])
    return Area(max(transistors, mim), transistors, (width, height), mim, (mim_width, mim_height),
                covered(capacitor), circuit("servo").capacitor_units(servo_c), servo)
