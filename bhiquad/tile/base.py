# Tile results and argument checks

import math
import os
import re
from pathlib import Path

from .. import lef, netlist
from ..errors import BadInput
from ..leaf.ring import KINDS
from ..pdk.sky130 import DEVICES, GRID, KIT, kit_root
from .grid import draw_plan

MIN_L = 1.0
MAX_L = 20.0
MAX_UNIT_W = 8.0
RING_OF = {"n": "psub", "p": "nwell"}


def check_kit(pdk_root=None, pdk=None):
    """Refuse a kit other than sky130A (--pdk) or a kit folder that does not hold it (--pdk-root)."""
    pdk = pdk or os.environ.get("PDK") or KIT
    if pdk != KIT:
        raise BadInput("--pdk", f"kit {pdk!r} is not supported, only {KIT}")
    try:
        return kit_root(pdk_root, pdk)
    except ValueError as error:
        raise BadInput("--pdk-root", str(error)) from None


# Names the leaf cells take; a tile of such a name would place itself
UNIT_NAMES = re.compile(r"(?:nfet|pfet)_01v8_lvt_w.*|cap_mim.*", re.IGNORECASE)


def check_name(name):
    """A cell name must also be a SPICE subcircuit name and a file name, and no leaf cell's."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise BadInput("--name", f"{name!r} is not a cell name (letters, digits and _, not starting with a digit)")
    if UNIT_NAMES.fullmatch(name):
        raise BadInput("--name", f"{name!r} is the name a unit cell takes; choose another")


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def check_device(dev, w, l, unit_w, ring):
    """Refuse an unknown device, a size off its limits, or a ring of the wrong kind."""
    check_sizes(dev, w, l, ring)
    check_unit_width(dev, w, unit_w)


def check_sizes(dev, w, l, ring):
    """Refuse an unknown device, a W or L that is no size, an L off its limits, or a ring of the wrong kind."""
    if dev not in DEVICES:
        raise BadInput("--dev", f"unknown device {dev!r}; use {' or '.join(DEVICES)}")
    for argument, value in (("--w", w), ("--l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BadInput(argument, f"{value!r} is not a number of um")
        if value <= 0:
            raise BadInput(argument, f"{value:g} um must be above 0")
    if not on_grid(l):
        raise BadInput("--l", f"L of {l:g} um is off the {GRID * 1000:g} nm grid")
    if l < MIN_L:
        raise BadInput("--l", f"L of {l:g} um is below the {MIN_L:g} um minimum")
    if l > MAX_L:
        raise BadInput("--l", f"L of {l:g} um is above the {MAX_L:g} um that one unit may have")
    if ring not in KINDS:
        raise BadInput("--ring", f"unknown ring {ring!r}; use {' or '.join(KINDS)}")
    wanted = RING_OF[DEVICES[dev]["polarity"]]
    if ring != wanted:
        raise BadInput("--ring", f"{dev} needs --ring {wanted}")


def check_unit_width(dev, w, unit_w):
    """Refuse a unit width off the grid or outside one finger's limits."""
    if not on_grid(unit_w):
        raise BadInput("--w", f"W of {w:g} um gives units of {unit_w:g} um, off the {GRID * 1000:g} nm grid")
    minimum = DEVICES[dev]["min_w"]
    if unit_w < minimum:
        raise BadInput("--w", f"W of {w:g} um gives units of {unit_w:g} um, below the {minimum:g} um minimum")
    if unit_w > MAX_UNIT_W:
        raise BadInput("--w", f"W of {w:g} um gives units of {unit_w:g} um, above the {MAX_UNIT_W:g} um of one finger")


def check_dummies(dummies):
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise BadInput("--dummies", f"{dummies!r} is not a count of 0 or more")


class Tile:
    """A planned tile; drawing, netlist and LEF are made from its plan."""

    def __init__(self, plan, command, uses):
        self.plan = plan
        self.command = command
        self.uses = uses
        self._drawn = None

    @property
    def name(self):
        return self.plan.cell

    @property
    def drawn(self):
        if self._drawn is None:
            self._drawn = draw_plan(self.plan)
        return self._drawn

    def spice(self):
        return netlist.subckt(self.plan, self.command)

    def lef(self):
        return lef.macro(self.drawn, self.uses, self.command)

    def write(self, out=".", stem=None):
        """Write STEM.gds, STEM.spice and STEM.lef into out; return their paths."""
        return write_views(self, out, stem or self.plan.cell)


def write_views(cell, out, stem):
    """Write a tile's or a block's GDS, SPICE and LEF into out, all three or none; return their paths.

    The views are made first and written under temporary names in the folder, then renamed.
    On a failure every view written so far and every folder made for them are removed.
    """
    layout, spice, abstract = cell.drawn.layout, cell.spice(), cell.lef()
    folder = Path(out)
    paths = [folder / f"{stem}.{ending}" for ending in ("gds", "spice", "lef")]

    # Refuse an output that is no folder, or a view name taken by other than a file
    if folder.exists() and not folder.is_dir():
        raise BadInput("--out", f"{out} exists and is not a folder")
    for path in paths:
        if path.exists() and not path.is_file():
            raise BadInput("--out", f"{path} exists and is not a file")

    # Write under temporary names, then rename; the suffix keeps KLayout writing GDS
    made = make_folder(folder)
    temporary = [folder / f".{path.name}.{os.getpid()}.part{path.suffix}" for path in paths]
    renamed = []
    try:
        layout.write(str(temporary[0]))
        temporary[1].write_text(spice)
        temporary[2].write_text(abstract)
        for source, target in zip(temporary, paths):
            source.replace(target)
            renamed.append(target)
    except BaseException as error:
        remove(temporary + renamed, made)
        if isinstance(error, (OSError, RuntimeError)):
            reason = getattr(error, "strerror", None) or str(error).split("\n")[0]
            raise BadInput("--out", f"views can't be written into {out} ({reason})") from None
        raise
    return paths


def make_folder(folder):
    """Make a folder and its missing parents; return those made, innermost first."""
    missing = []
    for path in (folder, *folder.parents):
        if path.exists():
            break
        missing.append(path)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        remove([], missing)
        raise BadInput("--out", f"{folder} can't be made ({error.strerror or error})") from None
    return missing


def remove(files, folders):
    """Remove written files, then the folders made for them."""
    for path in files:
        try:
            path.unlink(missing_ok=True)
        except OSError:
            pass
    for path in folders:
        try:
            path.rmdir()
        except OSError:
            pass
