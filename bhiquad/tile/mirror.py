# Current-mirror tile

from ..errors import BadInput
from ..pdk.sky130 import DEVICES
from .base import Tile, check_device, check_dummies, check_kit, check_name
from .grid import place
from .pattern import MAX_UNITS, add_dummies, parse_pattern, parse_ratio, ratio_row, unit_counts

RAILS = {"n": "vss", "p": "vdd"}


def mirror(dev="nfet_01v8_lvt", w=2.0, l=2.0, ratio="1:1", dummies=1, ring=None, pattern=None,
           name="mirror", pdk_root=None, pdk=None):
    """Plan a current mirror: device A is the diode, B, C ... the outputs out1, out2 ...

    W is the reference device's width; every device is drawn as units of W/2, so a ratio
    term of k gives 2k units. A pattern may be given instead of a ratio; it must hold an
    even count of units per device and be common-centroid.
    """
    check_kit(pdk_root, pdk)
    check_name(name)
    polarity = DEVICES[dev]["polarity"] if dev in DEVICES else None
    ring = ring or {"n": "psub", "p": "nwell"}.get(polarity)
    check_device(dev, w, l, w / 2 if isinstance(w, (int, float)) else w, ring)
    check_dummies(dummies)

    # A pattern's centroids are checked by the placement, on the slots as drawn
    if pattern is not None:
        rows = parse_pattern(pattern)
        if len(rows) != 1:
            raise BadInput("--pattern", "a mirror takes one row")
        if len(rows[0]) > MAX_UNITS:
            raise BadInput("--pattern", f"more than {MAX_UNITS} units in one row")
        odd = [letter for letter, count in unit_counts(rows).items() if count % 2]
        if odd:
            raise BadInput("--pattern", f"device {odd[0]} has an odd count of half-width units")
    else:
        rows = [ratio_row(parse_ratio(ratio))]
    rows = add_dummies(rows, dummies)

    rail = RAILS[DEVICES[dev]["polarity"]]
    letters = sorted(set(rows[0]) - {"."})
    outputs = {letter: f"out{index}" for index, letter in enumerate(letters[1:], start=1)}
    nets = {"A": {"d": "in", "g": "in", "s": rail}}
    nets.update({letter: {"d": out, "g": "in", "s": rail} for letter, out in outputs.items()})
    ports = [rail, "in", *outputs.values()]
    plan = place(name, dev, w / 2, l, rows, nets, rail, ports, ring)

    command = (f"bhiquad tile mirror --dev {dev} --w {w:g} --l {l:g} "
               + (f"--pattern {pattern}" if pattern else f"--ratio {ratio}")
               + f" --dummies {dummies} --ring {ring} --name {name}")
    uses = {rail: "POWER" if rail == "vdd" else "GROUND"}
    return Tile(plan, command, uses)

