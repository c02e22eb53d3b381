# Array tile: nets per letter, series groups, tap strips

import copy
import re
from pathlib import Path

import klayout.db as db
import pytest

from bhiquad import BadInput
from bhiquad.tile import array, mirror, pair
from bhiquad.tile import grid
from bhiquad.tile.grid import draw_plan, straps, tap_reach, unit_names
from bhiquad.tile.pattern import ARRAY_LETTERS, check_centroids, parse_pattern

from conftest import ROOT, drawn_gates, mean, read_gds, spread, x_lines

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
TAP = (65, 44)
DIFF = (65, 20)


def chain(letters, gate, output, rail, prefix):
    """Units in series from the rail to the output, one letter each, joined by prefix1, prefix2 ..."""
    nodes = [rail] + [f"{prefix}{index}" for index in range(1, len(letters))] + [output]
    return {letter: {"s": nodes[index], "g": gate, "d": nodes[index + 1]} for index, letter in enumerate(letters)}


# Layouts under test

def five_devices(dummies=1):
    """Two rows of ten units, five devices with their own drain, gate and source."""
    nets = {letter: {"d": f"d{letter.lower()}", "g": f"g{letter.lower()}", "s": f"s{letter.lower()}"}
            for letter in "ABCDE"}
    ports = ["vss"] + [f"{terminal}{letter}" for letter in "abcde" for terminal in "dgs"]
    return array(NFET, 0.5, 1, "ABCDEEDCBA/EDCBAABCDE", nets, ports, "five", dummies=dummies)


def series_loads(dummies=1):
    """Four rows, two pfet loads of four series units each, the second in lower case."""
    nets = {**chain("ABCD", "bias", "out1", "vdd", "m"), **chain("abcd", "bias", "out2", "vdd", "n")}
    return array(PFET, 1.5, 20, ["Aa", "bB", "Cc", "dD"], nets, ["vdd", "bias", "out1", "out2"], "loads",
                 dummies=dummies, groups={"load1": "ABCD", "load2": "abcd"})


def cascode(dummies=1):
    """One row of two cascoded current sources."""
    nets = {"A": {"d": "xa", "g": "bias", "s": "vss"}, "B": {"d": "xb", "g": "bias", "s": "vss"},
            "C": {"d": "outa", "g": "casc", "s": "xa"}, "D": {"d": "outb", "g": "casc", "s": "xb"}}
    return array(NFET, 1, 2, "CABDDBAC", nets, ["vss", "bias", "casc", "outa", "outb"], "cascode", dummies=dummies)


def series_row(dummies=1):
    """Two rows of ten: two devices of five series units, 13 nets in a row."""
    nets = {**chain("ABCDE", "g1", "out1", "vss", "m"), **chain("abcde", "g2", "out2", "vss", "n")}
    return array(NFET, 0.5, 1, "ABCDEabcde/abcdeABCDE", nets, ["vss", "g1", "g2", "out1", "out2"], "chains",
                 dummies=dummies, groups={"one": "ABCDE", "two": "abcde"})


LAYOUTS = {"five": five_devices, "loads": series_loads, "cascode": cascode, "chains": series_row}
GROUPED = {"loads": {"load1": "ABCD", "load2": "abcd"}, "chains": {"one": "ABCDE", "two": "abcde"}}


def groups_of(name, tile):
    return GROUPED.get(name) or {letter: letter for letter in tile.plan.gate_centres()}


def drawn_group_centroids(plan, drawn, groups, folder):
    """Centroid per group of the gates read back from the written GDS, in doubled dbu.

    Gates are told apart by their drain net, so every letter must have its own drain.
    """
    by_drain = drawn_gates(plan, drawn, folder)
    by_drain.pop(plan.rail, None)
    letter_of = {}
    for unit in plan.units:
        if unit.device != ".":
            assert letter_of.setdefault(unit.nets["d"], unit.device) == unit.device, "drains shared by letters"
    boxes = {}
    for group, letters in groups.items():
        for drain, found in by_drain.items():
            if letter_of[drain] in letters:
                boxes.setdefault(group, []).extend(found)
    return {group: mean([(box.left + box.right, box.bottom + box.top) for box in found])
            for group, found in boxes.items()}


# Centroids per group

@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_group_centroids_coincide(name, tmp_path):
    print(f"array {name}: centroids per group in the plan and in the drawing")
    tile = LAYOUTS[name]()
    groups = groups_of(name, tile)
    planned = {group: mean(points) for group, points in tile.plan.group_centres().items()}
    assert sorted(planned) == sorted(groups)
    assert spread(planned) <= 1, planned

    # The drawn centres are doubled sums, so the tolerance is 2 in those units
    drawn = drawn_group_centroids(tile.plan, tile.drawn, groups, tmp_path)
    assert sorted(drawn) == sorted(groups)
    assert spread(drawn) <= 2, drawn


@pytest.mark.parametrize("name", sorted(GROUPED))
def test_series_letters_alone_are_not_centred(name):
    tile = LAYOUTS[name]()
    with pytest.raises(BadInput):
        check_centroids(tile.plan.gate_centres())


def test_rows_as_list_or_string_place_alike():
    nets = {**chain("ABCD", "bias", "out1", "vdd", "m"), **chain("abcd", "bias", "out2", "vdd", "n")}
    ports = ["vdd", "bias", "out1", "out2"]
    groups = {"load1": "ABCD", "load2": "abcd"}
    listed = array(PFET, 1.5, 20, ["Aa", "bB", "Cc", "dD"], nets, ports, "loads", groups=groups).plan
    joined = array(PFET, 1.5, 20, "Aa/bB/Cc/dD", nets, ports, "loads", groups=groups).plan
    assert listed.rows == joined.rows == ["....", ".Aa.", ".bB.", ".Cc.", ".dD.", "...."]
    assert [(unit.x, unit.y, unit.nets) for unit in listed.units] == [(unit.x, unit.y, unit.nets) for unit in joined.units]


# Swapped units of different groups

def swapped(plan, first, second):
    plan = copy.deepcopy(plan)
    where = {(unit.row, unit.column): unit for unit in plan.units}
    one, other = where[first], where[second]
    one.device, other.device = other.device, one.device
    one.nets, other.nets = other.nets, one.nets
    return plan


def group_slots(tile, groups):
    owner = {letter: group for group, letters in groups.items() for letter in letters}
    return {(unit.row, unit.column): owner[unit.device] for unit in tile.plan.units if unit.device != "."}


def cross_swaps(name):
    tile = LAYOUTS[name](dummies=0)
    slots = group_slots(tile, groups_of(name, tile))
    pairs = [(a, b) for a in sorted(slots) for b in sorted(slots) if a < b and slots[a] != slots[b]]
    return [(name, a, b) for a, b in pairs[::max(1, len(pairs) // 12)]]


SWAPS = cross_swaps("loads") + cross_swaps("five") + cross_swaps("chains")
SWAPS += [(name, b, a) for name, a, b in SWAPS]


@pytest.mark.parametrize("name, first, second", SWAPS, ids=[f"{n}-{a}-{b}" for n, a, b in SWAPS])
def test_swapped_units_fail_the_centroid_check(name, first, second):
    tile = LAYOUTS[name](dummies=0)
    assert check_centroids(tile.plan.group_centres()) <= 1
    plan = swapped(tile.plan, first, second)
    with pytest.raises(BadInput):
        check_centroids(plan.group_centres())


@pytest.mark.parametrize("first, second", [((0, 0), (0, 1)), ((0, 1), (0, 0))])
def test_swapped_units_seen_in_the_drawing(first, second, tmp_path):
    tile = series_loads(dummies=0)
    plan = swapped(tile.plan, first, second)
    centres = drawn_group_centroids(plan, draw_plan(plan), GROUPED["loads"], tmp_path)
    assert spread(centres) > 2


@pytest.mark.parametrize("groups", [{"load1": "ABCD", "load2": "abcd"}, {"load2": "abcd", "load1": "ABCD"}])
def test_uncentred_groups_refused_in_both_orders(groups):
    nets = {**chain("ABCD", "bias", "out1", "vdd", "m"), **chain("abcd", "bias", "out2", "vdd", "n")}
    with pytest.raises(BadInput) as caught:
        array(PFET, 1.5, 20, ["Aa", "Bb", "Cc", "Dd"], nets, ["vdd", "bias", "out1", "out2"], "loads", groups=groups)
    assert caught.value.argument == "rows"
    assert "centroids do not coincide" in str(caught.value)


# Netlist

@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_one_line_per_unit_with_its_nets(name):
    tile = LAYOUTS[name]()
    lines = x_lines(tile.spice())
    assert len(lines) == len(tile.plan.units)
    assert len({line["name"].lower() for line in lines}) == len(lines), "names clash in SPICE"
    by_name = {unit.name: unit for unit in tile.plan.units}
    for line in lines:
        unit = by_name[line["name"]]
        assert (line["d"], line["g"], line["s"]) == (unit.nets["d"], unit.nets["g"], unit.nets["s"])
        assert line["b"] == tile.plan.rail
        assert line["w"] == tile.plan.w and line["l"] == tile.plan.l
    assert not re.search(r"\bm\s*=", tile.spice(), re.IGNORECASE)


@pytest.mark.parametrize("name, chains", [
    ("loads", {"out1": "ABCD", "out2": "abcd"}),
    ("chains", {"out1": "ABCDE", "out2": "abcde"}),
])
def test_series_chains_connected_as_given(name, chains):
    tile = LAYOUTS[name]()
    lines = x_lines(tile.spice())
    letter_of = {unit.name: unit.device for unit in tile.plan.units}
    for output, letters in chains.items():
        node = tile.plan.rail
        for letter in letters:
            units = [line for line in lines if letter_of[line["name"]] == letter]
            assert units, letter
            assert all(line["s"] == node for line in units), (letter, node)
            node = units[0]["d"]
            assert all(line["d"] == node for line in units)
        assert node == output

        # Every inner node joins the drains of one letter to the sources of the next, and nothing else
        for lower, upper in zip(letters, letters[1:]):
            net = next(line["d"] for line in lines if letter_of[line["name"]] == lower)
            touching = [(letter_of[line["name"]], terminal) for line in lines for terminal in "dgsb"
                        if line[terminal] == net]
            assert sorted(set(touching)) == sorted({(lower, "d"), (upper, "s")}), (net, touching)


@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_dummies_on_the_rail(name):
    tile = LAYOUTS[name](dummies=2)
    rail = tile.plan.rail
    dummies = [line for line in x_lines(tile.spice()) if line["name"].startswith("dummy")]
    assert len(dummies) == sum(row.count(".") for row in tile.plan.rows) > 0
    assert all((line["d"], line["g"], line["s"], line["b"]) == (rail,) * 4 for line in dummies)


@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_port_order(name):
    tile = LAYOUTS[name]()
    header = [line for line in tile.spice().splitlines() if line.startswith(".subckt")]
    assert header == [f".subckt {tile.name} {' '.join(tile.plan.ports)}"]
    assert tile.spice().splitlines()[0].startswith("* Generated by bhiquad (bhiquad.tile.array ")


def test_lower_case_letters_get_their_own_names():
    assert unit_names(["Aa", "aA"]) == [("A1", 1), ("a_1", 1), ("a_2", 2), ("A2", 2)]
    assert unit_names([".A."]) == [("dummy1", 1), ("A1", 1), ("dummy2", 2)]


# LEF, labels and tracks

def lef_pins(text):
    pins = {}
    for match in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        layers = re.findall(r"LAYER (\S+) ;", match.group(2))
        rects = [tuple(float(value) for value in found)
                 for found in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", match.group(2))]
        uses = re.findall(r"USE (\S+) ;", match.group(2))
        pins[match.group(1)] = (layers, rects, uses)
    return pins


@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_lef_pin_for_every_port(name):
    tile = LAYOUTS[name]()
    text = tile.lef()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    width, height = float(size.group(1)), float(size.group(2))
    pins = lef_pins(text)
    assert sorted(pins) == sorted(tile.plan.ports)
    for port, (layers, rects, uses) in pins.items():
        assert layers == ["met2"] and rects, port
        assert all(0 <= x0 < x1 <= width and 0 <= y0 < y1 <= height for x0, y0, x1, y1 in rects), port
        expected = {"vss": "GROUND", "vdd": "POWER"}[port] if port == tile.plan.rail else "SIGNAL"
        assert uses == [expected], port


@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_ports_labelled_on_met2(name, tmp_path):
    tile = LAYOUTS[name]()
    gds, _, _ = tile.write(tmp_path)
    layout, top = read_gds(gds)
    labels = {shape.text.string: shape.text.trans.disp
              for shape in top.shapes(layout.layer(69, 5)).each() if shape.is_text()}
    assert sorted(labels) == sorted(tile.plan.ports)
    metal = list(top.shapes(layout.layer(69, 20)).each())
    for port, point in labels.items():
        assert any(shape.bbox().contains(point) for shape in metal), port


def test_many_tracks_in_a_row():
    plan = series_row().plan
    counts = [len(tracks) for tracks in plan.tracks]
    print(f"tracks per row: {counts}")
    assert max(counts) >= 12
    for row_index, tracks in enumerate(plan.tracks):
        used = {net for unit in plan.units if unit.row == row_index for net in unit.nets.values()} | {plan.rail}
        assert set(tracks) == used
        centres = sorted(tracks.values())
        assert all(upper - lower == pytest.approx(grid.TRACK_PITCH) for lower, upper in zip(centres, centres[1:]))
    assert len(draw_plan(plan).pins) == len(plan.ports)


def test_net_in_some_rows_only_is_strapped_there():
    plan = series_loads().plan
    rows_of = {}
    for row_index, tracks in enumerate(plan.tracks):
        for net in tracks:
            rows_of.setdefault(net, []).append(row_index)
    assert rows_of["m1"] == [1, 2] and rows_of["n3"] == [3, 4]
    assert rows_of["vdd"] == list(range(len(plan.rows)))
    assert {"m1", "m2", "m3", "n1", "n2", "n3", "bias"} <= set(straps(plan))
    assert "out1" not in straps(plan) and "out2" not in straps(plan)


def test_gate_only_port_has_a_pin():
    tile = cascode()
    gates = {unit.nets["g"] for unit in tile.plan.units if unit.device != "."}
    others = {unit.nets[terminal] for unit in tile.plan.units if unit.device != "." for terminal in "ds"}
    assert {"bias", "casc"} <= gates - others
    pins = tile.drawn.pins
    assert {"bias", "casc"} <= set(pins)


# Tap strips

def drawn_region(tile, layer):
    return db.Region(tile.drawn.top.begin_shapes_rec(tile.drawn.layout.layer(*layer)))


def diff_beyond(tile, reach):
    """Diffusion farther than reach um from every tap, measured on the drawing."""
    taps = drawn_region(tile, TAP).merged().sized(round(reach / tile.drawn.layout.dbu))
    return drawn_region(tile, DIFF) - taps


@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_every_diffusion_near_a_tap(name):
    tile = LAYOUTS[name]()
    print(f"array {name}: reach {tap_reach(tile.plan):.2f} um, strips {tile.plan.taps}")
    assert tap_reach(tile.plan) <= grid.LATCH_REACH
    assert diff_beyond(tile, grid.LATCH_REACH).is_empty()


@pytest.mark.parametrize("name", ["five", "loads", "chains"])
def test_strips_clear_of_tracks_and_implants(name):
    tile = LAYOUTS[name]()
    strips = grid.tap_strips(tile.plan)
    assert len(strips) == len(tile.plan.rows) - 1
    dbu = tile.drawn.layout.dbu

    def box(x0, y0, x1, y1):
        return db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)).transformed(tile.drawn.shift)

    # Metal of the ring and the strips, and every other met1 shape apart
    x0, y0, x1, y1 = grid.ring_inner(tile.plan)
    width = grid.RING_WIDTH
    taps = db.Region(box(x0 - width, y0 - width, x1 + width, y1 + width)) - db.Region(box(x0, y0, x1, y1))
    bands = [box(x0 - width, bottom, x1 + width, top) for bottom, top in strips]
    for band in bands:
        taps.insert(band)
    met1 = drawn_region(tile, (68, 20))
    met1.merged_semantics = False
    others = met1.not_inside(taps)
    assert others.count() > 0
    space = round(grid.RULES["m1.2"] / dbu)
    for band in bands:
        assert (others & db.Region(band.enlarged(0, space))).is_empty(), band
    assert (drawn_region(tile, (93, 44)) & drawn_region(tile, (94, 20))).is_empty()
    assert (drawn_region(tile, (125, 44)) & drawn_region(tile, TAP)).is_empty()


def test_large_arrays_get_strips_and_small_ones_none():
    assert five_devices().plan.taps and series_loads().plan.taps and series_row().plan.taps
    assert not cascode().plan.taps


def test_reach_without_strips_seen_in_the_drawing(monkeypatch):
    monkeypatch.setattr(grid, "LATCH_REACH", 1000.0)
    tile = five_devices()
    assert not tile.plan.taps
    reach = tap_reach(tile.plan)
    assert reach > 12
    assert not diff_beyond(tile, reach - 0.01).is_empty()
    assert diff_beyond(tile, reach + 0.01).is_empty()


@pytest.mark.parametrize("step, strips", [(-0.01, True), (0.01, False)])
def test_strips_just_past_the_reach(step, strips, monkeypatch):
    monkeypatch.setattr(grid, "LATCH_REACH", 1000.0)
    reach = tap_reach(series_row().plan)
    monkeypatch.setattr(grid, "LATCH_REACH", reach + step)
    assert series_row().plan.taps is strips


@pytest.mark.parametrize("tile", [
    lambda: mirror(dev=PFET, w=2, l=2, ratio="1:1:1:1", ring="nwell"),
    lambda: mirror(dev=NFET, w=2, l=2, ratio="1:1:1:1", ring="psub"),
    lambda: pair(dev=NFET, w=4, l=2, pattern="ABBA/BAAB", ring="psub"),
    lambda: pair(dev=PFET, w=4, l=2, pattern="ABBA/BAAB", ring="nwell"),
], ids=["mirror_pfet", "mirror_nfet", "pair_nfet", "pair_pfet"])
def test_signed_off_tiles_keep_their_drawing(tile):
    tile = tile()
    assert not tile.plan.taps
    assert tap_reach(tile.plan) < grid.LATCH_REACH


@pytest.mark.parametrize("cell, build", [
    ("mirror_pfet", lambda: mirror(dev=PFET, w=2, l=2, ratio="1:1:1:1", dummies=1, ring="nwell", name="mirror_pfet")),
    ("mirror_nfet", lambda: mirror(dev=NFET, w=2, l=2, ratio="1:1:1:1", dummies=1, ring="psub", name="mirror_nfet")),
    ("pair_nfet", lambda: pair(dev=NFET, w=4, l=2, pattern="ABBA/BAAB", dummies=1, ring="psub", name="pair_nfet")),
    ("pair_pfet", lambda: pair(dev=PFET, w=4, l=2, pattern="ABBA/BAAB", dummies=1, ring="nwell", name="pair_pfet")),
])
def test_committed_views_unchanged(cell, build):
    tile = build()
    views = Path(ROOT) / "views"
    assert tile.spice() == (views / f"{cell}.spice").read_text()
    assert tile.lef() == (views / f"{cell}.lef").read_text()


# Pattern letters

def test_tile_patterns_stay_upper_case():
    for text in ["abba", "ABbA"]:
        with pytest.raises(BadInput):
            parse_pattern(text)
    assert parse_pattern("Aa/aA", letters=ARRAY_LETTERS, in_order=False) == ["Aa", "aA"]
    assert parse_pattern("AC", letters=ARRAY_LETTERS, in_order=False) == ["AC"]
    with pytest.raises(BadInput):
        parse_pattern("AC")


@pytest.mark.parametrize("text", ["A1/1A", "A-/-A", "AÄ/ÄA"])
def test_array_pattern_refuses_other_characters(text):
    with pytest.raises(BadInput):
        parse_pattern(text, letters=ARRAY_LETTERS, in_order=False)


# Refusals

BASE = {"dev": NFET, "w": 1, "l": 2, "rows": "CABDDBAC",
        "nets": {"A": {"d": "xa", "g": "bias", "s": "vss"}, "B": {"d": "xb", "g": "bias", "s": "vss"},
                 "C": {"d": "outa", "g": "casc", "s": "xa"}, "D": {"d": "outb", "g": "casc", "s": "xb"}},
        "ports": ["vss", "bias", "casc", "outa", "outb"], "name": "cascode"}


def with_changes(**changes):
    arguments = copy.deepcopy(BASE)
    arguments.update(changes)
    return arguments


def nets_with(letter, **terminals):
    nets = copy.deepcopy(BASE["nets"])
    nets[letter] = {**nets[letter], **terminals}
    return nets


def refused(argument, **changes):
    with pytest.raises(BadInput) as caught:
        array(**with_changes(**changes))
    assert caught.value.argument == argument, str(caught.value)
    assert str(caught.value).startswith(f"{argument}: ")
    return str(caught.value)


def test_base_accepted():
    assert array(**with_changes()).plan.rows == [".CABDDBAC."]


REFUSALS = [
    ("nets-miss-a-letter", "nets", {"nets": {k: v for k, v in BASE["nets"].items() if k != "D"}}, "D"),
    ("letter-without-units", "nets", {"nets": {**BASE["nets"], "E": {"d": "e", "g": "e", "s": "vss"}}}, "no units"),
    ("letter-without-units-lower", "nets", {"nets": {**BASE["nets"], "a": {"d": "e", "g": "e", "s": "vss"}}},
     "no units"),
    ("nets-not-a-map", "nets", {"nets": [("A", "x")]}, "map"),
    ("terminal-missing", "nets", {"nets": {**BASE["nets"], "A": {"d": "xa", "g": "bias"}}}, "d, g and s"),
    ("terminal-extra", "nets", {"nets": nets_with("A", b="vss")}, "d, g and s"),
    ("net-not-a-name", "nets", {"nets": nets_with("A", d="x a")}, "net name"),
    ("net-empty", "nets", {"nets": nets_with("A", d="")}, "net name"),
    ("net-not-text", "nets", {"nets": nets_with("A", d=3)}, "net name"),
    ("nets-differ-in-case", "nets", {"nets": nets_with("A", d="XA")}, "case"),
    ("ports-miss-the-rail", "ports", {"ports": ["bias", "casc", "outa", "outb"]}, "rail vss"),
    ("ports-rail-not-first", "ports", {"ports": ["bias", "vss", "casc", "outa", "outb"]}, "first"),
    ("ports-of-pfet-miss-vdd", "ports", {"dev": PFET}, "rail vdd"),
    ("port-unused", "ports", {"ports": ["vss", "bias", "casc", "outa", "outb", "spare"]}, "spare"),
    ("port-repeated", "ports", {"ports": ["vss", "bias", "casc", "outa", "outb", "bias"]}, "more than once"),
    ("port-unused-differs-in-case", "ports", {"ports": ["vss", "bias", "casc", "outa", "OUTB"]}, "OUTB"),
    ("net-differs-from-port-in-case", "nets", {"nets": nets_with("B", d="OUTB")}, "case"),
    ("net-differs-from-rail-in-case", "nets", {"nets": nets_with("A", s="VSS")}, "case"),
    ("ports-empty", "ports", {"ports": []}, "list"),
    ("ports-a-string", "ports", {"ports": "vss bias casc outa outb"}, "list"),
    ("port-not-a-name", "ports", {"ports": ["vss", "bias", "casc", "outa", "out b"]}, "net name"),
    ("group-letter-not-placed", "groups", {"groups": {"one": "AE"}}, "'E'"),
    ("group-letter-lower-not-placed", "groups", {"groups": {"one": "Aa"}}, "'a'"),
    ("letter-in-two-groups", "groups", {"groups": {"one": "AC", "two": "CB"}}, "C"),
    ("group-empty", "groups", {"groups": {"one": ""}}, "no letters"),
    ("group-name-clash", "groups", {"groups": {"B": "AC"}}, "name"),
    ("groups-not-a-map", "groups", {"groups": ["AC"]}, "map"),
    ("groups-uncentred", "rows", {"groups": {"left": "AC", "right": "BD"}, "rows": "CABDCABD"}, "centroids"),
    ("rows-uncentred", "rows", {"rows": "CABDBDAC"}, "centroids"),
    ("rows-bad-character", "rows", {"rows": "CAB1DBAC"}, "'1'"),
    ("rows-empty", "rows", {"rows": ""}, "empty"),
    ("rows-empty-list", "rows", {"rows": []}, "list"),
    ("rows-list-with-slash", "rows", {"rows": ["CABD/DBAC"]}, "'/'"),
    ("rows-unequal", "rows", {"rows": ["CABDDBAC", "CABD"]}, "length"),
    ("rows-dummies-only", "rows", {"rows": "...."}, "no device"),
    ("rows-17", "rows", {"rows": "/".join(["CABD", "DBAC"] * 8 + ["CABD"])}, "16 rows"),
    ("rows-65-units", "rows", {"rows": "CABDDBAC" * 8 + "C"}, "64 units"),
    ("unknown-device", "dev", {"dev": "nfet_99"}, "unknown device"),
    ("width-0", "w", {"w": 0}, "above 0"),
    ("width-negative", "w", {"w": -1}, "above 0"),
    ("width-below-minimum", "w", {"w": 0.415}, "minimum"),
    ("width-above-one-finger", "w", {"w": 8.005}, "one finger"),
    ("width-off-grid", "w", {"w": 1.002}, "grid"),
    ("width-not-a-number", "w", {"w": "1"}, "number"),
    ("length-below-minimum", "l", {"l": 0.995}, "minimum"),
    ("length-above-one-unit", "l", {"l": 20.005}, "20"),
    ("length-off-grid", "l", {"l": 2.003}, "grid"),
    ("length-nan", "l", {"l": float("nan")}, "number"),
    ("ring-unknown", "ring", {"ring": "deepnwell"}, "unknown ring"),
    ("ring-wrong-kind", "ring", {"ring": "nwell"}, "psub"),
    ("kit-wrong-name", "pdk", {"pdk": "nokit"}, "nokit"),
    ("kit-root-without-kit", "pdk_root", {"pdk_root": "/nonexistent"}, "holds no"),
    ("name-bad", "name", {"name": "2cascode"}, "cell name"),
    ("name-not-text", "name", {"name": None}, "cell name"),
    ("dummies-negative", "dummies", {"dummies": -1}, "0 or more"),
    ("dummies-not-a-count", "dummies", {"dummies": 1.5}, "0 or more"),
]


@pytest.mark.parametrize("argument, changes, says", [case[1:] for case in REFUSALS], ids=[case[0] for case in REFUSALS])
def test_refused(argument, changes, says):
    assert says in refused(argument, **changes)


def test_kit_root_unset_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT" in refused("pdk_root")


@pytest.mark.parametrize("changes", [
    {"w": 0.42}, {"w": 8.0}, {"l": 1.0}, {"l": 20.0}, {"dummies": 0},
    {"rows": "/".join(["CABD", "DBAC"] * 8)},
    {"rows": "CABDDBAC" * 8},
    {"groups": {"left": "AC", "right": "BD"}},
    {"ports": ("vss", "bias", "casc", "outa", "outb")},
])
def test_accepted_at_the_limits(changes):
    print(f"array accepted with {sorted(changes)}")
    assert array(**with_changes(**changes)).plan.units
