# Capacitor array placement, drawing, views and command line

import copy
import re
from fractions import Fraction

import klayout.db as db
import pytest

from bhiquad import BadInput
from bhiquad.tile import caps
from bhiquad.tile.caps import channels
from bhiquad.tile.pattern import check_centroids

from conftest import cli_env, read_gds, run_cli, spread

# SKY130 GDS numbers, kept apart from the product's own layer table
CAPM = (89, 44)

COUNTS = ["8+8", "8+4", "4+4+8"]
DUMMY_COUNTS = [0, 1, 2]
SMALL = "cap_mim_m3_1:2x2"
EXACT_ARGS = ["--unit", "cap_mim_m3_1:10x10", "--count", "8+8", "--centroid", "--dummies", "1", "--name", "caps_8p8"]
ENDINGS = ("gds", "spice", "lef")


def mean(points):
    return (Fraction(sum(x for x, _ in points), len(points)), Fraction(sum(y for _, y in points), len(points)))


def drawn_capm(plan, drawn, folder):
    """Write the drawing, read its capm back and group the centres by the top net of their slot."""
    path = folder / f"{plan.cell}.gds"
    drawn.layout.write(str(path))
    layout, top = read_gds(path)
    back = drawn.shift.inverted()
    slots = {(round(unit.x * 1000), round(unit.y * 1000)): unit for unit in plan.units}
    groups = {}
    boxes = []
    for polygon in db.Region(top.shapes(layout.layer(*CAPM))).each():
        assert polygon.is_box(), f"capm {polygon} is not a rectangle"
        box = polygon.bbox()
        boxes.append(box)
        corner = back * box.p1
        unit = slots.pop((corner.x, corner.y), None)
        assert unit is not None, f"capm at {box} matches no free slot of the plan"
        groups.setdefault(unit.top, []).append((Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)))
    assert not slots, f"slots without a drawn capm: {sorted(unit.name for unit in slots.values())}"
    return groups, boxes


def array_centre(boxes):
    region = db.Box()
    for box in boxes:
        region += box
    return Fraction(region.left + region.right, 2), Fraction(region.bottom + region.top, 2)


# Centroids from the plan and from the drawing

@pytest.mark.parametrize("unit", [SMALL, "cap_mim_m3_1:10x10"])
@pytest.mark.parametrize("dummies", DUMMY_COUNTS)
@pytest.mark.parametrize("count", COUNTS)
def test_centroids_coincide(count, dummies, unit, tmp_path):
    tile = caps(unit=unit, count=count, dummies=dummies)
    print(f"{count} with {dummies} dummy rings:\n{tile.plan.picture()}")

    # Check the plan
    planned = {letter: mean(points) for letter, points in tile.plan.centres().items()}
    assert len(planned) == len(count.split("+"))
    assert spread(planned) <= 1, planned

    # Check the drawn capm against the array centre
    groups, boxes = drawn_capm(tile.plan, tile.drawn, tmp_path)
    groups.pop("vss", None)
    assert sorted(groups) == [f"c{index}" for index in range(1, len(planned) + 1)]
    assert [len(groups[f"c{index}"]) for index in range(1, len(planned) + 1)] == [int(term) for term in count.split("+")]
    centre = array_centre(boxes)
    for net, points in groups.items():
        x, y = mean(points)
        assert abs(x - centre[0]) <= 1 and abs(y - centre[1]) <= 1, (net, (x, y), centre)


def test_exact_tile_is_a_checkerboard(tmp_path):
    tile = caps(count="8+8", dummies=1, name="caps_8p8")
    assert tile.plan.rows == ["......", ".ABAB.", ".BABA.", ".ABAB.", ".BABA.", "......"]
    groups, boxes = drawn_capm(tile.plan, tile.drawn, tmp_path)
    assert sorted(len(points) for points in groups.values()) == [8, 8, 20]
    assert all(box.width() == box.height() == 10000 for box in boxes)


@pytest.mark.parametrize("count", ["8+5", "5+2+2", "3", "7+8+8+8+8+8+8+8+8"])
def test_odd_count_takes_the_centre(count, tmp_path):
    tile = caps(unit=SMALL, count=count, dummies=1)
    rows = tile.plan.rows
    odd = [letter for letter, term in zip("ABCDEFGHI", count.split("+")) if int(term) % 2]
    assert rows[len(rows) // 2][len(rows[0]) // 2] == odd[0]
    groups, boxes = drawn_capm(tile.plan, tile.drawn, tmp_path)
    groups.pop("vss", None)
    centres = {net: mean(points) for net, points in groups.items()}
    centres["array"] = array_centre(boxes)
    assert spread(centres) <= 1, centres


@pytest.mark.parametrize("rows", range(1, 12))
def test_channels_are_symmetric_and_reached(rows):
    gaps, reach = channels(rows)
    print(f"{rows} rows: channels above rows {gaps}, reached by {reach}")
    assert sorted(gaps) == sorted(rows - 2 - gap for gap in gaps)
    assert all(row in (target, target + 1) and target in gaps for row, target in enumerate(reach))


def test_empty_slots_become_dummies():
    plan = caps(unit=SMALL, count="8+5", dummies=0).plan
    assert "".join(plan.rows).count(".") == 2
    dummies = [unit for unit in plan.units if unit.device == "."]
    assert len(dummies) == 2
    assert all(unit.top == unit.bottom == "vss" for unit in dummies)


# Odd counts past the first take the two triples around the centre: (column, row) offsets
TRIPLE = ((-1, 0), (0, 1), (1, -1))
MIRROR = ((1, 0), (0, -1), (-1, 1))


@pytest.mark.parametrize("dummies", DUMMY_COUNTS)
@pytest.mark.parametrize("count, centre, first, second", [
    ("3+3", ".", "A", "B"),
    ("5+3", ".", "A", "B"),
    ("1+3", "A", "B", "."),
    ("3+1", "B", "A", "."),
    ("7+5+3", "C", "A", "B"),
    ("3+5+2", ".", "A", "B"),
    ("2+3+1+5", "C", "B", "D"),
])
def test_odd_counts_take_the_triples(count, centre, first, second, dummies, tmp_path):
    tile = caps(unit=SMALL, count=count, dummies=dummies)
    print(f"{count} with {dummies} dummy rings:\n{tile.plan.picture()}")
    rows = tile.plan.rows
    assert len(rows) % 2 == 1 and len(rows[0]) % 2 == 1
    assert len(rows) >= 3 + 2 * dummies and len(rows[0]) >= 3 + 2 * dummies
    middle_row, middle_column = len(rows) // 2, len(rows[0]) // 2
    assert rows[middle_row][middle_column] == centre
    for offsets, letter in ((TRIPLE, first), (MIRROR, second)):
        assert [rows[middle_row + row][middle_column + column] for column, row in offsets] == [letter] * 3

    # Check the unit counts, then the drawn centroids against the array centre
    groups, boxes = drawn_capm(tile.plan, tile.drawn, tmp_path)
    groups.pop("vss", None)
    assert [len(groups[f"c{index}"]) for index in range(1, len(groups) + 1)] == [int(term) for term in count.split("+")]
    centres = {net: mean(points) for net, points in groups.items()}
    centres["array"] = array_centre(boxes)
    assert spread(centres) <= 1, centres


@pytest.mark.parametrize("count", ["3+3", "7+5+3"])
def test_rows_around_the_centre_are_evenly_spaced(count):
    plan = caps(unit=SMALL, count=count, dummies=1).plan
    bottoms = sorted({unit.y for unit in plan.units})
    middle = len(bottoms) // 2
    assert bottoms[middle] - bottoms[middle - 1] == pytest.approx(bottoms[middle + 1] - bottoms[middle], abs=1e-9)


@pytest.mark.parametrize("count, says", [
    ("1+1", "A, B have one unit each"),
    ("1+1+1", "A, B, C have one unit each"),
    ("1+4+1", "A, C have one unit each"),
    ("3+3+3+3", "at most 3 odd counts"),
    ("3+5+7+1", "at most 3 odd counts"),
])
def test_uncentred_count_refused(count, says):
    with pytest.raises(BadInput) as caught:
        caps(count=count)
    print(caught.value)
    assert caught.value.argument == "--count"
    assert "this placer" in str(caught.value)
    assert says in str(caught.value)


@pytest.mark.parametrize("count", ["3+3+3", "1+3+3", "3+3+1"])
def test_three_odd_counts_at_the_limit_accepted(count):
    plan = caps(unit=SMALL, count=count, dummies=0).plan
    assert check_centroids(plan.centres(array=True)) <= 1


# Limits of the unit's side and of the units in one array

@pytest.mark.parametrize("side", ["30", "30.0"])
def test_side_of_30_accepted(side):
    plan = caps(unit=f"cap_mim_m3_1:{side}x{side}", count="2+2", dummies=0).plan
    assert (plan.w, plan.h) == (30, 30)


@pytest.mark.parametrize("unit", ["cap_mim_m3_1:30.005x10", "cap_mim_m3_1:10x30.005"])
def test_side_of_30_005_refused(unit):
    with pytest.raises(BadInput) as caught:
        caps(unit=unit, count="2+2")
    assert caught.value.argument == "--unit"
    assert "above the 30 um" in str(caught.value)


@pytest.mark.parametrize("count", ["128+128", "255+1"])
def test_256_units_accepted(count):
    plan = caps(unit=SMALL, count=count, dummies=0).plan
    assert sum(unit.device != "." for unit in plan.units) == 256


@pytest.mark.parametrize("count", ["129+128", "128+129"])
def test_257_units_refused(count):
    with pytest.raises(BadInput) as caught:
        caps(unit=SMALL, count=count)
    assert caught.value.argument == "--count"
    assert "257 units, more than the 256" in str(caught.value)


def test_uncentred_count_drawn_without_centroid():
    plan = caps(unit=SMALL, count="3+3", centroid=False, dummies=0).plan
    assert sorted("".join(plan.rows)) == sorted("AAABBB")


# Swapped units

SWAP_TILE = {"unit": SMALL, "count": "8+4", "dummies": 1}


def swapped(plan, first, second):
    """A copy of the plan with the capacitors of two slots exchanged."""
    plan = copy.deepcopy(plan)
    one, other = plan.units[first], plan.units[second]
    one.device, other.device = other.device, one.device
    one.top, other.top = other.top, one.top
    return plan


def swap_pairs():
    plan = caps(**SWAP_TILE).plan
    a_slots = [index for index, unit in enumerate(plan.units) if unit.device == "A"]
    b_slots = [index for index, unit in enumerate(plan.units) if unit.device == "B"]
    pairs = [(a, b) for a in a_slots for b in b_slots]
    return pairs + [(b, a) for a, b in pairs]


@pytest.mark.parametrize("first, second", swap_pairs(), ids=lambda value: str(value))
def test_swapped_units_fail_the_centroid_check(first, second):
    plan = caps(**SWAP_TILE).plan
    assert check_centroids(plan.centres()) <= 1
    changed = swapped(plan, first, second)
    assert sorted(unit.device for unit in changed.units) == sorted(unit.device for unit in plan.units)
    with pytest.raises(BadInput):
        check_centroids(changed.centres())


@pytest.mark.parametrize("order", ["A-B", "B-A"])
def test_swapped_units_seen_in_the_drawing(order, tmp_path):
    tile = caps(**SWAP_TILE)
    a_slot = next(index for index, unit in enumerate(tile.plan.units) if unit.device == "A")
    b_slot = next(index for index, unit in enumerate(tile.plan.units) if unit.device == "B")
    first, second = (a_slot, b_slot) if order == "A-B" else (b_slot, a_slot)
    plan = swapped(tile.plan, first, second)

    # The drawing refuses the plan, and draws it when told not to check
    with pytest.raises(BadInput):
        type(tile)(plan, tile.command, tile.uses).drawn
    plan.centroid = False
    drawn = type(tile)(plan, tile.command, tile.uses).drawn
    groups, _ = drawn_capm(plan, drawn, tmp_path)
    groups.pop("vss", None)
    assert sorted(len(points) for points in groups.values()) == [4, 8]
    assert spread({net: mean(points) for net, points in groups.items()}) > 1


def test_centroid_refusal_gives_um():
    plan = caps(**SWAP_TILE).plan
    with pytest.raises(BadInput) as caught:
        check_centroids(swapped(plan, *swap_pairs()[0]).centres(), argument="--count")
    print(caught.value)
    assert re.search(r"centroids do not coincide \([0-9.]+ um apart\): .* um$", str(caught.value))


# Netlist and LEF

X_LINE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


def x_lines(deck):
    found = []
    for line in deck.splitlines():
        if line.startswith(("X", "x")):
            match = X_LINE.match(line)
            assert match, f"unparsed instance line: {line!r}"
            name, top, bottom, model, width, length = match.groups()
            found.append({"name": name, "top": top, "bottom": bottom, "model": model, "w": float(width), "l": float(length)})
    return found


@pytest.mark.parametrize("count, dummies, units, ports", [
    ("8+8", 1, [8, 8], "vss c1 c2"),
    ("8+4", 2, [8, 4], "vss c1 c2"),
    ("4+4+8", 0, [4, 4, 8], "vss c1 c2 c3"),
])
def test_netlist(count, dummies, units, ports):
    tile = caps(unit="cap_mim_m3_1:5x12", count=count, dummies=dummies, name="array")
    deck = tile.spice()
    lines = deck.splitlines()
    assert lines[0].startswith("* Generated by bhiquad (bhiquad tile caps --unit cap_mim_m3_1:5x12")
    assert f".subckt array {ports}" in lines
    assert lines[-1] == ".ends"
    assert " m=" not in deck

    # One line per slot: capacitors top plate first, then dummies with both plates on vss
    found = x_lines(deck)
    slots = sum(len(row) for row in tile.plan.rows)
    assert len(found) == slots
    assert all(line["model"] == "sky130_fd_pr__cap_mim_m3_1" and line["w"] == 5 and line["l"] == 12 for line in found)
    for index, expected in enumerate(units, start=1):
        mine = [line for line in found if line["top"] == f"c{index}"]
        assert len(mine) == expected
        assert all(line["bottom"] == "vss" and line["name"][0] == "ABCD"[index - 1] for line in mine)
    dummies_found = [line for line in found if line["name"].startswith("dummy")]
    assert len(dummies_found) == slots - sum(units)
    assert all(line["top"] == line["bottom"] == "vss" for line in dummies_found)
    assert [line["name"].startswith("dummy") for line in found] == sorted(line["name"].startswith("dummy") for line in found)


@pytest.mark.parametrize("count", COUNTS)
def test_lef_size_and_pins(count):
    tile = caps(unit=SMALL, count=count, name="array")
    outline = tile.drawn.outline
    text = tile.lef()
    assert text.startswith("# Generated by bhiquad")
    assert "  CLASS BLOCK ;" in text
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert (float(size[1]), float(size[2])) == (outline.width() / 1000, outline.height() / 1000)
    assert outline.left == outline.bottom == 0
    drawn = tile.drawn.top.bbox()
    assert outline.contains(drawn.p1) and outline.contains(drawn.p2)
    for port in tile.plan.ports:
        assert f"  PIN {port}\n" in text
        assert re.search(rf"  PIN {port}\n.*?LAYER met3 ;.*?  END {port}\n", text, re.S)
    assert "USE GROUND" in text.split("  PIN vss\n")[1].split("  END vss")[0]


def test_ports_labelled_on_metal(tmp_path):
    tile = caps(unit=SMALL, count="4+4+8", name="array")
    path = tmp_path / "array.gds"
    tile.drawn.layout.write(str(path))
    layout, top = read_gds(path)
    metal = db.Region(top.shapes(layout.layer(70, 20))).merged()
    labels = {}
    for shape in top.shapes(layout.layer(70, 5)).each():
        assert shape.is_text()
        labels[shape.text.string] = shape.text.position()
    assert sorted(labels) == sorted(tile.plan.ports)
    for net, point in labels.items():
        assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), net
    assert db.Region(top.shapes(layout.layer(70, 16))).count() == len(tile.plan.ports)


# Command line

def test_exact_command_writes_three_files(tmp_path):
    out = tmp_path / "out"
    run = run_cli(["tile", "caps", *EXACT_ARGS, "--out", str(out)])
    assert run.returncode == 0, run.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(f"caps_8p8.{ending}" for ending in ENDINGS)
    deck = (out / "caps_8p8.spice").read_text()
    assert deck.splitlines()[0] == ("* Generated by bhiquad (bhiquad tile caps --unit cap_mim_m3_1:10x10 --count 8+8 "
                                    "--centroid --dummies 1 --name caps_8p8); edit the generator, not this file")
    assert len(x_lines(deck)) == 36
    layout, top = read_gds(out / "caps_8p8.gds")
    assert top.name == "caps_8p8"
    assert db.Region(top.shapes(layout.layer(*CAPM))).count() == 36


def caps_words(**options):
    """The exact command with options replaced; a value of None drops the option."""
    words = list(EXACT_ARGS)
    for option, value in options.items():
        flag = "--" + option.replace("_", "-")
        index = words.index(flag)
        del words[index:index + 2]
        if value is not None:
            words += [flag, value]
    return ["tile", "caps", *words]


# Refused runs: (id, words, environment changes, argument named)
ERRORS = [
    ("unit-unknown-kind", caps_words(unit="cap_mim_m3_2:10x10"), {}, "--unit"),
    ("unit-other-kind", caps_words(unit="cap_vpp:10x10"), {}, "--unit"),
    ("unit-garbled", caps_words(unit="cap_mim_m3_1:10by10"), {}, "--unit"),
    ("unit-no-size", caps_words(unit="cap_mim_m3_1"), {}, "--unit"),
    ("unit-zero-width", caps_words(unit="cap_mim_m3_1:0x10"), {}, "--unit"),
    ("unit-zero-height", caps_words(unit="cap_mim_m3_1:10x0"), {}, "--unit"),
    ("unit-below-capm", caps_words(unit="cap_mim_m3_1:0.99x10"), {}, "--unit"),
    ("unit-negative", caps_words(unit="cap_mim_m3_1:-1x10"), {}, "--unit"),
    ("unit-off-grid", caps_words(unit="cap_mim_m3_1:10.002x10"), {}, "--unit"),
    ("unit-empty", caps_words(unit=""), {}, "--unit"),
    ("count-zero", caps_words(count="0"), {}, "--count"),
    ("count-zero-term", caps_words(count="8+0"), {}, "--count"),
    ("count-trailing-plus", caps_words(count="8+"), {}, "--count"),
    ("count-letters", caps_words(count="a+b"), {}, "--count"),
    ("count-colon", caps_words(count="8:8"), {}, "--count"),
    ("count-empty", caps_words(count=""), {}, "--count"),
    ("count-two-single", caps_words(count="1+1"), {}, "--count"),
    ("count-four-odd", caps_words(count="3+5+7+1"), {}, "--count"),
    ("count-too-many", caps_words(count="+".join(["2"] * 27)), {}, "--count"),
    ("dummies-negative", caps_words(dummies="-1"), {}, "--dummies"),
    ("dummies-garbled", caps_words(dummies="one"), {}, "--dummies"),
    ("name-space", caps_words(name="a b"), {}, "--name"),
    ("kit-root-empty", caps_words(), {"PDK_ROOT": "EMPTY"}, "--pdk-root"),
    ("kit-root-unset", caps_words(), {"PDK_ROOT": None}, "--pdk-root"),
    ("kit-wrong-name", caps_words() + ["--pdk", "nokit"], {}, "--pdk"),
    ("kit-wrong-environment", caps_words(), {"PDK": "nokit"}, "--pdk"),
]


@pytest.mark.parametrize("words, changes, named", [case[1:] for case in ERRORS], ids=[case[0] for case in ERRORS])
def test_refused_into_empty_folder(words, changes, named, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    if changes.get("PDK_ROOT") == "EMPTY":
        (tmp_path / "kit").mkdir()
        changes = dict(changes, PDK_ROOT=str(tmp_path / "kit"))
    run = run_cli([*words, "--out", str(out)], env=cli_env(**changes))
    print(f"{' '.join(words[2:])}: {run.stderr.strip()}")
    assert run.returncode == 2, run.stderr
    assert named in run.stderr
    assert "Traceback" not in run.stderr
    assert run.stdout == ""
    assert list(out.iterdir()) == []
