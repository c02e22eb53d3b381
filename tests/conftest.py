# Shared tile helpers

import math
import os
import re
import subprocess
import sys
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad.tile import mirror  # noqa: E402

# SKY130 GDS numbers, kept apart from the product's own layer table
POLY = (66, 20)
DIFF = (65, 20)

# The exact command of finding R1
EXACT = {"dev": "pfet_01v8_lvt", "w": 2, "l": 2, "ratio": "1:1:1:1", "dummies": 1, "ring": "nwell"}
EXACT_ARGS = ["--dev", "pfet_01v8_lvt", "--w", "2", "--l", "2", "--ratio", "1:1:1:1",
              "--dummies", "1", "--ring", "nwell"]

RATIOS = ["1:1", "1:2", "1:3", "2:3", "1:1:1:1"]
DUMMY_COUNTS = [0, 1, 2]


@lru_cache(maxsize=None)
def built(dev="pfet_01v8_lvt", w=2, l=2, ratio="1:1", dummies=1, ring=None, pattern=None, name="mirror"):
    """A tile shared by the tests that only read it; a test that edits a plan builds its own."""
    return mirror(dev=dev, w=w, l=l, ratio=ratio, dummies=dummies, ring=ring, pattern=pattern, name=name)


def ring_of(dev):
    return "nwell" if dev.startswith("pfet") else "psub"


def spread(centres):
    """Largest distance between any two centroids of {key: (x, y)}."""
    points = list(centres.values())
    assert points, "no centroid to compare"
    return max(math.hypot(x0 - x1, y0 - y1) for x0, y0 in points for x1, y1 in points)


def mean(points):
    count = len(points)
    return (Fraction(sum(x for x, _ in points), count), Fraction(sum(y for _, y in points), count))


def plan_centroids(tile):
    return {letter: mean(points) for letter, points in tile.plan.gate_centres().items()}


def read_gds(path):
    """Read a GDS file back and flatten its single top cell."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path} has {len(tops)} top cells"
    top = tops[0]
    top.flatten(True)
    return layout, top


def gate_boxes(layout, top):
    """Gate regions of a flat cell: poly AND diff, one rectangle per gate."""
    poly = db.Region(top.shapes(layout.layer(*POLY)))
    diff = db.Region(top.shapes(layout.layer(*DIFF)))
    boxes = []
    for polygon in (poly & diff).each():
        assert polygon.is_box(), f"gate {polygon} is not a rectangle"
        boxes.append(polygon.bbox())
    return boxes


def drawn_gates(plan, drawn, folder):
    """Write the drawing, read it back, and group its gates by the drain net of their unit.

    Each gate's lower-left corner is mapped back through the drawing's shift onto the plan's
    slot corners, so the grouping does not depend on gate_centres.
    """
    path = Path(folder) / f"{plan.cell}.gds"
    drawn.layout.write(str(path))
    layout, top = read_gds(path)
    back = drawn.shift.inverted()
    scale = round(1 / layout.dbu)
    slots = {(round(unit.x * scale), round(unit.y * scale)): unit for unit in plan.units}

    # Match every gate with exactly one slot
    groups = {}
    for box in gate_boxes(layout, top):
        corner = back * box.p1
        unit = slots.pop((corner.x, corner.y), None)
        assert unit is not None, f"gate at {box} matches no free slot of the plan"
        groups.setdefault(unit.nets["d"], []).append(box)
    assert not slots, f"slots without a drawn gate: {sorted(unit.name for unit in slots.values())}"
    return groups


def drawn_centroids(plan, drawn, folder):
    """Centroid per drain net of the drawn gates in the drawn frame, dummies left out."""
    groups = drawn_gates(plan, drawn, folder)
    groups.pop(plan.rail, None)
    return {net: mean([(Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)) for box in boxes])
            for net, boxes in groups.items()}


def drain_of(tile):
    """Drain net of every device letter."""
    return {unit.device: unit.nets["d"] for unit in tile.plan.units if unit.device != "."}


# SPICE lines of the form X<name> d g s b model w= l=
X_LINE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


def x_lines(deck):
    """Parse every X line of a deck into a dict; fail on an X line of another shape."""
    found = []
    for line in deck.splitlines():
        if line.startswith(("X", "x")):
            match = X_LINE.match(line)
            assert match, f"unparsed instance line: {line!r}"
            name, drain, gate, source, body, model, width, length = match.groups()
            found.append({"name": name, "d": drain, "g": gate, "s": source, "b": body,
                          "model": model, "w": float(width), "l": float(length)})
    return found


def cli_env(**changes):
    """The environment for a CLI run; a value of None removes the variable."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


def run_cli(args, env=None, cwd=None):
    """Run `python -m bhiquad.cli` and return the finished process."""
    return subprocess.run([sys.executable, "-m", "bhiquad.cli", *args], capture_output=True, text=True,
                          env=env or cli_env(), cwd=cwd or ROOT, timeout=120)


def load_bench(folder, name):
    """Import the script FOLDER/NAME.py as a module, its folder on the path for its own imports."""
    import importlib.util
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
    spec = importlib.util.spec_from_file_location(name, Path(folder) / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(values):
    """Figures as a deck prints them, one 'name = value' line each."""
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"
