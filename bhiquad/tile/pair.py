# Differential-pair tile

from ..errors import BadInput
from ..pdk.sky130 import DEVICES
from .base import Tile, check_dummies, check_kit, check_name, check_sizes, check_unit_width
from .grid import place
from .pattern import MAX_UNITS, add_dummies, parse_pattern, unit_counts

RAILS = {"n": "vss", "p": "vdd"}
MAX_ROWS = 16


def pair(dev="nfet_01v8_lvt", w=4.0, l=2.0, pattern="ABBA/BAAB", dummies=1, ring=None, name="pair",
         pdk_root=None, pdk=None):
    """Plan a differential pair: devices A and B share the source s; gates ga, gb; drains da, db.

    W is each device's width. The pattern gives every device the same count of units, so a
    unit is W divided by that count. Dummies and the body go to the ring's rail.
    """
    check_kit(pdk_root, pdk)
    check_name(name)
    rows = parse_pattern(pattern)
    counts = unit_counts(rows)
    if sorted(counts) != ["A", "B"]:
        raise BadInput("--pattern", f"a pair has devices A and B, and {pattern!r} has {', '.join(sorted(counts))}")
    if counts["A"] != counts["B"]:
        raise BadInput("--pattern", f"A has {counts['A']} units and B {counts['B']}; a pair needs equal counts")
    if len(rows) > MAX_ROWS or len(rows[0]) > MAX_UNITS:
        raise BadInput("--pattern", f"more than {MAX_ROWS} rows or {MAX_UNITS} units in a row")

    polarity = DEVICES[dev]["polarity"] if dev in DEVICES else None
    ring = ring or {"n": "psub", "p": "nwell"}.get(polarity)
    check_sizes(dev, w, l, ring)
    check_dummies(dummies)
    rows = add_dummies(rows, dummies)

    # Place before judging the unit width, so that a pattern such as AAB/BBA is refused for its
    # centroids, on the slots as drawn, rather than for units of W/3
    unit_w = w / counts["A"]
    rail = RAILS[DEVICES[dev]["polarity"]]
    nets = {"A": {"d": "da", "g": "ga", "s": "s"}, "B": {"d": "db", "g": "gb", "s": "s"}}
    ports = [rail, "s", "ga", "gb", "da", "db"]
    plan = place(name, dev, unit_w, l, rows, nets, rail, ports, ring)
    check_unit_width(dev, w, unit_w)

    command = (f"bhiquad tile pair --dev {dev} --w {w:g} --l {l:g} --pattern {pattern} "
               f"--dummies {dummies} --ring {ring} --name {name}")
    uses = {rail: "POWER" if rail == "vdd" else "GROUND"}
    return Tile(plan, command, uses)
