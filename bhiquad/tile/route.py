# Block assembler: stacked tiles and a trunk channel

import re
from dataclasses import dataclass, field

import klayout.db as db

from .. import lef, netlist
from ..errors import BadInput
from ..leaf import draw_box, layer_index, via_stack
from ..pdk.sky130 import DBU, GRID, RULES, snap
from .base import write_views
from .grid import Drawn

# Trunk channel, in um
TRUNK_WIDTH = 0.40
TRUNK_PITCH = 0.80
CHANNEL_CLEAR = TRUNK_PITCH - TRUNK_WIDTH
TRUNK_MIN_LENGTH = RULES["m3.6"] / TRUNK_WIDTH

# A tile's outline is the edge of its ring's well or implant, so the largest spacing
# between wells, implants and taps holds between any two kinds of ring.
TILE_GAP = max(RULES["nwell.2a"], RULES["difftap.9"], RULES["difftap.11"], RULES["difftap.3"], RULES["nsd.2"])

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
HEADER = netlist.header("")[0].split(" (")[0]


@dataclass
class Placed:
    tile: object
    connections: dict    # tile port -> block net
    shift: db.Trans      # tile frame to block frame, in database units


@dataclass
class Block:
    name: str
    ports: list
    parts: list          # Placed, bottom first
    command: str
    drawn: Drawn = None
    trunks: dict = field(default_factory=dict)   # net -> met3 Box
    stubs: dict = field(default_factory=dict)    # net -> [met2 Box]
    uses: dict = field(default_factory=dict)     # port -> LEF USE

    def spice(self):
        """Each tile's subcircuit, then the block's, with one X line per tile."""
        lines = netlist.header(self.command)
        for part in self.parts:
            text = part.tile.spice().splitlines()
            lines += text[1:] if text and text[0].startswith(HEADER) else text
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        for part in self.parts:
            nets = " ".join(part.connections[port] for port in part.tile.plan.ports)
            lines.append(f"X{part.tile.name} {nets} {part.tile.name}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def lef(self):
        return lef.macro(self.drawn, self.uses, self.command)

    def write(self, out=".", stem=None):
        """Write STEM.gds, STEM.spice and STEM.lef into out; return their paths."""
        return write_views(self, out, stem or self.name)


# Argument checks

def check_arguments(name, parts, ports, command):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise BadInput("name", f"{name!r} is not a cell name (letters, digits and _, not starting with a digit)")
    if not isinstance(command, str) or not command.strip() or "\n" in command:
        raise BadInput("command", f"{command!r} is not a one-line generator command")
    if not isinstance(ports, (list, tuple)) or not ports:
        raise BadInput("ports", "the block needs a list of one or more ports")
    for port in ports:
        if not isinstance(port, str) or not NAME.fullmatch(port):
            raise BadInput("ports", f"{port!r} is not a net name")
    doubled = sorted({port for port in ports if list(ports).count(port) > 1})
    if doubled:
        raise BadInput("ports", f"port {doubled[0]} is listed twice")
    if not isinstance(parts, (list, tuple)) or not parts:
        raise BadInput("parts", "the block needs a list of one or more (tile, connections)")

    names = set()
    for item in parts:
        if not (isinstance(item, (list, tuple)) and len(item) == 2 and isinstance(item[1], dict)):
            raise BadInput("parts", f"{item!r} is not a (tile, connections) pair")
        tile, connections = item
        if tile.name in names:
            raise BadInput("parts", f"two tiles are named {tile.name}; every tile needs a cell name of its own")
        if tile.name == name:
            raise BadInput("name", f"{name} is also the name of a tile")
        names.add(tile.name)
        for port in connections:
            if port not in tile.plan.ports:
                raise BadInput("parts", f"tile {tile.name} has no port {port!r} (its ports: {' '.join(tile.plan.ports)})")
        for port in tile.plan.ports:
            if port not in connections:
                raise BadInput("parts", f"port {port} of tile {tile.name} is not connected")
            net = connections[port]
            if not isinstance(net, str) or not NAME.fullmatch(net):
                raise BadInput("parts", f"port {port} of tile {tile.name} goes to {net!r}, which is not a net name")
            if not any(layer == "met2" for layer, _ in tile.drawn.pins.get(port, [])):
                raise BadInput("parts", f"port {port} of tile {tile.name} has no met2 track to continue")

    used = {net for _, connections in parts for net in connections.values()}
    for port in ports:
        if port not in used:
            raise BadInput("ports", f"block port {port} is used by no tile")

    # Every psub ring taps the one substrate, so those rails can only be one net
    rails = {}
    for tile, connections in parts:
        if getattr(tile.plan, "ring", None) == "psub":
            rails.setdefault(connections[tile.plan.rail], tile.name)
    if len(rails) > 1:
        shown = ", ".join(f"{net} ({tile})" for net, tile in rails.items())
        raise BadInput("parts", f"the psub rings tap one substrate, but their rails go to {shown}")


# Cell copies

def same_cell(one, other):
    """Whether two cells of two layouts hold the same shapes and instances by name."""
    for index in other.layout().layer_indexes():
        mine = db.Region(one.shapes(one.layout().layer(other.layout().get_info(index))))
        theirs = db.Region(other.shapes(index))
        if not (mine ^ theirs).is_empty():
            return False

    def placements(cell):
        return sorted((cell.layout().cell(inst.cell_index).name, str(inst.cell_inst.trans), inst.size())
                      for inst in cell.each_inst())
    return placements(one) == placements(other)


def copy_tile(layout, tile):
    """Copy a tile's cell tree into the block; a leaf of the same name must be the same drawing."""
    source = tile.drawn.layout
    root = tile.drawn.top

    # A tile named like its own unit cell places itself, and klayout then fails to order its cells
    try:
        tree = {root.cell_index(), *root.called_cells()}
        order = list(source.each_cell_bottom_up())
    except RuntimeError:
        raise BadInput("parts", f"tile {tile.name} places a cell of its own name, so it holds itself") from None
    mapping = {}
    for index in order:
        if index not in tree:
            continue
        cell = source.cell(index)
        existing = layout.cell(cell.name)
        if existing is not None:
            if index == root.cell_index() or not same_cell(existing, cell):
                raise BadInput("parts", f"tile {tile.name} holds a cell {cell.name} that another cell of the "
                               "block already names")
            mapping[index] = existing.cell_index()
            continue

        # Copy shapes layer by layer, then the instances
        copy = layout.create_cell(cell.name)
        for layer in source.layer_indexes():
            copy.shapes(layout.layer(source.get_info(layer))).insert(cell.shapes(layer))
        for inst in cell.each_inst():
            array = inst.cell_inst.dup()
            array.cell_index = mapping[array.cell_index]
            copy.insert(array)
        mapping[index] = copy.cell_index()
    return mapping[root.cell_index()]


# Assembly

def trunk_nets(parts, ports):
    """Block ports in their order, then every inner net that joins two or more tile ports."""
    counts = {}
    for _, connections in parts:
        for net in connections.values():
            counts[net] = counts.get(net, 0) + 1
    inner = [net for net in counts if counts[net] > 1 and net not in ports]
    return list(ports) + inner


def assemble(name, parts, ports, command):
    """Stack tiles bottom up, left-aligned, and join their ports to met3 trunks on the right."""
    check_arguments(name, parts, ports, command)
    parts = [(tile, dict(connections)) for tile, connections in parts]
    ports = list(ports)

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)

    # Stack the tiles with the ring gap between outlines
    placed = []
    y = 0
    for tile, connections in parts:
        outline = tile.drawn.outline
        shift = db.Trans(-outline.left, y - outline.bottom)
        top.insert(db.CellInstArray(copy_tile(layout, tile), shift))
        placed.append(Placed(tile, connections, shift))
        y += outline.height() + snap(TILE_GAP)
    outlines = [part.tile.drawn.outline.transformed(part.shift) for part in placed]

    # One trunk column per net, right of the widest tile
    nets = trunk_nets(parts, ports)
    channel = max(box.right for box in outlines) + snap(CHANNEL_CLEAR)
    columns = {net: channel + index * snap(TRUNK_PITCH) for index, net in enumerate(nets)}
    width = snap(TRUNK_WIDTH)

    # Continue every port's track to its trunk, with a via2 under the trunk
    stubs = {}
    for part in placed:
        for port in part.tile.plan.ports:
            net = part.connections[port]
            if net not in columns:
                continue
            track = next(box for layer, box in part.tile.drawn.pins[port] if layer == "met2").transformed(part.shift)
            x = columns[net]
            stub = draw_box(top, "met2", db.Box(track.right, track.bottom, x + width, track.top))
            via_stack(top, x * DBU, track.bottom * DBU, (x + width) * DBU, track.top * DBU,
                      bottom="met2", top="met3")
            stubs.setdefault(net, []).append(stub)

    # Trunks span their stubs, and a short one is lengthened to the met3 area rule
    trunks = {}
    step = snap(GRID)
    for net, x in columns.items():
        low = min(box.bottom for box in stubs[net])
        high = max(box.top for box in stubs[net])
        need = snap(TRUNK_MIN_LENGTH)
        if high - low < need:
            low -= (need - (high - low)) // (2 * step) * step
            high = low + need
        trunks[net] = draw_box(top, "met3", db.Box(x, low, x + width, high))

    # Pins and labels of the block's ports on their trunks
    pins = {}
    for port in ports:
        trunk = trunks[port]
        draw_box(top, "met3_pin", trunk)
        top.shapes(layer_index(layout, "met3_label")).insert(db.Text(port, db.Trans(trunk.center())))
        pins[port] = [("met3", trunk)]

    # Move the outline's corner to the origin
    outline = db.Box()
    for box in outlines:
        outline += box
    right = max(box.right for box in trunks.values()) + snap(CHANNEL_CLEAR)
    outline = db.Box(outline.left, outline.bottom, max(outline.right, right), outline.top)
    shift = db.Trans(-outline.left, -outline.bottom)
    top.transform(shift)
    for part in placed:
        part.shift = shift * part.shift

    block = Block(name=name, ports=ports, parts=placed, command=command)
    block.drawn = Drawn(layout=layout, top=top, outline=outline.transformed(shift),
                        pins={port: [(layer, box.transformed(shift)) for layer, box in shapes]
                              for port, shapes in pins.items()}, shift=shift)
    block.trunks = {net: box.transformed(shift) for net, box in trunks.items()}
    block.stubs = {net: [box.transformed(shift) for box in boxes] for net, boxes in stubs.items()}
    for part in placed:
        for port, use in part.tile.uses.items():
            if part.connections[port] in ports:
                block.uses.setdefault(part.connections[port], use)
    return block
