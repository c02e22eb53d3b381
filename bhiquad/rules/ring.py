# Guard-ring rule

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..errors import BadInput
from ..pdk.sky130 import LAYERS

# A GDS stream opens with a HEADER record of 6 bytes
GDS_START = b"\x00\x06\x00\x02"

# Ring of each gate kind: tap implant, whether the ring lies in nwell, name in messages
RINGS = {
    "pfet": {"implant": "nsdm", "in_well": True, "label": "n+"},
    "nfet": {"implant": "psdm", "in_well": False, "label": "p+"},
}


@dataclass
class Result:
    tile: str            # top cell name, or the file name when there is no single top cell
    passed: bool
    message: str
    devices: int = 0
    outside: tuple = None   # gate box in um of the first device that fails

    def line(self):
        return f"ring: {self.tile}: {self.message}"


def read(path):
    """Read a GDS file; raise BadInput naming the file when it is missing or can't be read."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(str(path), "no such file" if not path.exists() else "is not a file")
    try:
        with path.open("rb") as stream:
            start = stream.read(len(GDS_START))
    except OSError as error:
        raise BadInput(str(path), f"cannot be read ({error.strerror})") from None
    if start != GDS_START:
        raise BadInput(str(path), "is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split("\n")[0]
        raise BadInput(str(path), f"cannot be read ({reason})") from None
    return layout


def check(path):
    """Check one GDS file and return its Result."""
    layout = read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        found = f"{len(tops)} top cells ({names})" if tops else "no cell"
        return Result(Path(path).name, False, f"{found}, expected exactly one")
    return check_cell(layout, tops[0])


def check_cell(layout, top):
    """Check that every gate of the flattened cell lies inside a closed ring of its kind."""
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    # Gather the layers flat
    layers = {name: region(name) for name in ("diff", "tap", "poly", "nwell", "nsdm", "psdm")}
    diff = layers["diff"].merged()
    nwell = layers["nwell"].merged()
    gates = sorted((layers["poly"] & diff).merged().each(), key=lambda gate: corners(gate.bbox()))
    if not gates:
        return Result(top.name, False, "no transistor to check")

    # Find the rings of both kinds and their holes
    rings = {}
    for kind, ring in RINGS.items():
        implanted = layers["tap"] & layers[ring["implant"]]
        taps = (implanted & nwell) if ring["in_well"] else (implanted - nwell)
        polygons = list(taps.merged().each())
        holes = [db.Polygon(list(polygon.each_point_hole(index)))
                 for polygon in polygons for index in range(polygon.holes())]
        rings[kind] = {"taps": len(polygons), "holes": holes, "astray": not (implanted - taps).is_empty()}

    # Judge the gates in order, lowest left corner first
    used = set()
    for gate in gates:
        box = to_um(gate.bbox(), layout.dbu)
        kind = gate_kind(gate, diff, nwell, layers["psdm"], layers["nsdm"])
        if kind is None:
            return Result(top.name, False, f"device at {show(box, layout.dbu)} um is neither a pfet "
                          "(diff in nwell under psdm) nor an nfet (diff out of nwell under nsdm)",
                          devices=len(gates), outside=box)
        if not any(inside(gate, hole) for hole in rings[kind]["holes"]):
            label = RINGS[kind]["label"]
            return Result(top.name, False, f"device at {show(box, layout.dbu)} um is outside every closed "
                          f"{label} ring{why_outside(gate, kind, rings)}", devices=len(gates), outside=box)
        used.add(RINGS[kind]["label"])

    count = "1 device" if len(gates) == 1 else f"{len(gates)} devices"
    return Result(top.name, True, f"{count} inside {' and '.join(sorted(used))} rings", devices=len(gates))


def gate_kind(gate, diff, nwell, psdm, nsdm):
    """pfet, nfet, or None when the gate's diffusion is neither."""
    own = diff.interacting(db.Region(gate))
    if (own - nwell).is_empty() and (own - psdm).is_empty():
        return "pfet"
    if (own & nwell).is_empty() and (own - nsdm).is_empty():
        return "nfet"
    return None


def inside(gate, hole):
    """Whether the gate lies wholly inside the hole; touching its edge counts as inside."""
    if not hole.bbox().contains(gate.bbox().p1) or not hole.bbox().contains(gate.bbox().p2):
        return False
    return (db.Region(gate) - db.Region(hole)).is_empty()


def why_outside(gate, kind, rings):
    """A note on why a gate is outside every ring of its kind, or nothing."""
    label = RINGS[kind]["label"]
    if any(not (db.Region(gate) & db.Region(hole)).is_empty() for hole in rings[kind]["holes"]):
        return f" (it crosses the edge of a closed {label} ring)"
    for other, ring in rings.items():
        if other != kind and any(inside(gate, hole) for hole in ring["holes"]):
            return f" (it lies in a closed {RINGS[other]['label']} ring)"
    if rings[kind]["taps"] == 0 and rings[kind]["astray"]:
        side = "outside" if RINGS[kind]["in_well"] else "in"
        return f" (every {label} tap of the tile lies {side} nwell)"
    if rings[kind]["taps"] == 0:
        return f" (the tile has no {label} tap)"
    if not rings[kind]["holes"]:
        return f" (no {label} tap of the tile closes a ring)"
    return ""


def corners(box):
    return (box.left, box.bottom, box.right, box.top)


def to_um(box, dbu):
    return tuple(value * dbu for value in corners(box))


def show(box, dbu):
    digits = max(3, math.ceil(-math.log10(dbu) - 1e-9))
    return "(" + ", ".join(f"{value:.{digits}f}" for value in box) + ")"
