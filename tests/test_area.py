# Area estimates against planned and drawn tiles

import importlib
import re
from collections import Counter
from types import SimpleNamespace

import klayout.db as db
import pytest

from bhiquad import area, sizing
from bhiquad.area import (Area, bank_area, bank_parts, biquad_area, biquad_tiles, channel, fingers_of, mim_array,
                          pack, series_tiles, servo_capacitor_tiles, servo_parts, shelves, stacked, units_of)
from bhiquad.circuits.mo_ota import mo_ota
from bhiquad.errors import BadInput
from bhiquad.pdk.sky130 import DBU, DEVICES
from bhiquad.sizing import Device, Sizes
from bhiquad.tile.route import TILE_GAP

# The package's names servo and clamp are the netlist functions
servo = importlib.import_module("bhiquad.circuits.servo")
clamp = importlib.import_module("bhiquad.circuits.clamp")

# Share by which the bank's estimate may miss its drawn outline
BANK_TOLERANCE = 0.20
PAST = 1e-3

# Capacitance of one servo capacitor unit at the least density, and its fingers
UNIT_C = servo.MOS_CAP_DENSITY * servo.CAPACITOR_UNIT[0] * servo.CAPACITOR_UNIT[1]
UNIT_FINGERS = 8

DEVICE_LINE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")
MODELS = {spec["model"]: name for name, spec in DEVICES.items()}


@pytest.fixture(scope="module")
def drawn_bank():
    print("assembling the +2,-2 bank")
    return mo_ota(outputs="+2,-2", ib="20n")


def box_area(box):
    return box.width() * box.height() * DBU * DBU


def fake_part(width, height, nets):
    """A tile stand-in of one outline, in um, with its ports on the given nets."""
    outline = db.Box(0, 0, round(width / DBU), round(height / DBU))
    return SimpleNamespace(drawn=SimpleNamespace(outline=outline)), {f"p{k}": net for k, net in enumerate(nets)}


# The bank against its drawing

def test_bank_estimate_within_20_percent_of_the_drawn_bank(drawn_bank):
    drawn = box_area(drawn_bank.drawn.outline)
    estimate = bank_area("+2,-2")
    print(f"bank estimate {estimate:.0f} um2, drawn {drawn:.0f} um2")
    assert abs(estimate / drawn - 1) <= BANK_TOLERANCE


def test_bank_estimate_plans_the_drawn_tiles(drawn_bank):
    parts, ports = bank_parts("+2,-2")
    assert [tile.name for tile, _ in parts] == [part.tile.name for part in drawn_bank.parts]
    assert ports == drawn_bank.ports
    assert [connections for _, connections in parts] == [part.connections for part in drawn_bank.parts]
    for (tile, _), part in zip(parts, drawn_bank.parts):
        assert tile.drawn.outline == part.tile.drawn.outline


def test_bank_estimate_of_one_pair():
    print("assembling a +1 bank")
    drawn = box_area(mo_ota(outputs="+1", ib="20n", name="bank").drawn.outline)
    assert abs(bank_area("+1") / drawn - 1) <= BANK_TOLERANCE


# Stacking, shelves and packing

@pytest.mark.parametrize("sides", [[(10.0, 5.0), (20.0, 7.0)], [(20.0, 7.0), (10.0, 5.0)]],
                         ids=["widest-last", "widest-first"])
def test_stack_takes_the_widest_tile(sides):
    assert stacked(sides, 3) == pytest.approx((20.0 + channel(3)) * (12.0 + TILE_GAP))


@pytest.mark.parametrize("boxes, width, height", [
    ([(28.0, 10.0, 0.0), (10.0, 8.0, 0.0), (10.0, 8.0, 0.0)], 28.0, 18.0 + TILE_GAP),
    ([(25.0, 10.0, 0.0), (14.0, 5.0, 0.0), (14.0, 5.0, 0.0)], 28.0 + TILE_GAP, 15.0 + TILE_GAP),
], ids=["widest-row-first", "widest-row-last"])
def test_shelves_take_the_widest_row(boxes, width, height):
    for order in (boxes, boxes[::-1]):
        assert shelves(order, 30.0) == pytest.approx((width, height))


def test_shelves_give_a_followed_tile_its_riser():
    assert shelves([(10.0, 5.0, 4.0), (10.0, 5.0, 3.0)], 100.0) == pytest.approx((24.0 + TILE_GAP, 5.0))
    assert shelves([(10.0, 5.0, 4.0), (10.0, 5.0, 3.0)], 24.0 + TILE_GAP - PAST) == pytest.approx(
        (10.0, 10.0 + TILE_GAP))
    three = [(10.0, 5.0, 4.0), (10.0, 5.0, 3.0), (10.0, 5.0, 2.0)]
    assert shelves(three, 100.0) == pytest.approx((37.0 + 2 * TILE_GAP, 5.0))


# Two tiles on one shared port: tall ones pack best in a column, flat ones in a row
@pytest.mark.parametrize("width, height, layout", [(5.0, 100.0, "column"), (100.0, 5.0, "row")])
def test_pack_takes_the_least_area(width, height, layout):
    parts = [fake_part(width, height, ["vss"]), fake_part(width, height, ["vss"])]
    trunk = channel(1)
    column = (width + trunk) * (2 * height + TILE_GAP)
    row = (2 * width + channel(1) + TILE_GAP + trunk) * height
    assert (column < row) is (layout == "column")
    found, _, _ = pack(parts, ["vss"])
    assert found == pytest.approx(min(column, row))
    assert pack(parts[::-1], ["vss"])[0] == pytest.approx(found)


@pytest.mark.parametrize("transistors, mim", [(60000.0, 30000.0), (30000.0, 60000.0)],
                         ids=["transistors-larger", "mim-larger"])
def test_area_is_the_larger_of_transistors_and_mim(transistors, mim, monkeypatch):
    monkeypatch.setattr(area, "biquad_tiles", lambda sizes, **kit: [])
    monkeypatch.setattr(area, "servo_capacitor_tiles", lambda servo_c, **kit: [])
    monkeypatch.setattr(area, "pack", lambda parts, ports: (transistors, 300.0, transistors / 300.0))
    monkeypatch.setattr(area, "mim_array", lambda c, **kit: fake_part(mim / 200.0, 200.0, [])[0])
    found = biquad_area.__wrapped__(Sizes(), 5e-12, servo.CAPACITANCE)
    assert found.area == pytest.approx(max(transistors, mim))
    assert (found.transistors, found.mim) == pytest.approx((transistors, mim))


# Units and the MIM array

@pytest.mark.parametrize("device, units", [
    (Device("nfet_01v8_lvt", 8, 16), 2),
    (Device("nfet_01v8_lvt", 4, 16), 1),
    (Device("nfet_01v8_lvt", 4 * (1 + PAST), 16), 2),
    (Device("nfet_01v8_lvt", 1, 1), 1),
    (Device("nfet_01v8_lvt", 8, 16, 1, 2), 4),
])
def test_units_of_equal_gate_area(device, units):
    assert units_of(device, Device("nfet_01v8_lvt", 4, 16)) == units


def mim_counts(tile):
    counts = Counter("".join(tile.plan.rows))
    counts.pop(".", None)
    return [counts[letter] for letter in sorted(counts)]


@pytest.mark.parametrize("c, side, count", [
    (5e-12, 10.0, 26),
    (4.8e-12, 10.0, 24),
    (4.8e-12 * (1 + PAST), 10.0, 26),
    (16.8e-12, 10.0, 84),
    (16.8e-12 * (1 + PAST), 15.0, 38),
    (50e-12, 20.0, 64),
], ids=["demo", "even", "past-even", "largest-10um", "past-10um", "50p"])
def test_mim_array_units(c, side, count):
    tile = mim_array(c)
    assert tile.plan.w == side
    assert mim_counts(tile) == [count] * 3
    assert sum(mim_counts(tile)) <= 256


def test_mim_array_refuses_a_capacitance_past_one_array():
    assert mim_array(151.2e-12).plan.w == 30.0
    with pytest.raises(BadInput) as caught:
        mim_array(151.2e-12 * (1 + PAST))
    assert caught.value.argument == "--c"


# The servo capacitor's MOS tiles

@pytest.mark.parametrize("width, fingers", [(50.0, 8), (8.0, 1), (8.01, 2), (16.0, 2), (1.0, 1)])
def test_fingers_of_a_unit(width, fingers):
    assert fingers_of(width) == fingers
    assert width / fingers <= 8.0


@pytest.mark.parametrize("servo_c, units, tiles", [
    (64 * UNIT_C, 64, 1),
    (64 * UNIT_C * (1 + PAST), 65, 2),
    (servo.CAPACITANCE, 89, 2),
])
def test_servo_capacitor_tiles_hold_every_unit(servo_c, units, tiles):
    print(f"planning the MOS tiles of {servo_c * 1e12:.4g} pF")
    found = servo_capacitor_tiles(servo_c)
    assert servo.capacitor_units(servo_c) == units
    assert len(found) == tiles
    fingers = 0
    for tile, connections in found:
        assert (tile.plan.w, tile.plan.l) == (6.25, 20.0)
        assert len(tile.plan.rows) <= 16
        assert {unit.nets["g"] for unit in tile.plan.units if unit.device != "."} == {"servo_vs"}
        assert {unit.nets["s"] for unit in tile.plan.units if unit.device != "."} == {"vss"}
        assert connections == {"vss": "vss", "servo_vs": "servo_vs"}
        fingers += sum(devices_in(tile).values())
    assert fingers == UNIT_FINGERS * units


@pytest.mark.parametrize("servo_c", [0.0, servo.CAPACITANCE_RANGE[0] * (1 - PAST),
                                     servo.CAPACITANCE_RANGE[1] * (1 + PAST), float("nan")])
def test_servo_capacitor_tiles_refuse_a_capacitance_off_the_range(servo_c):
    with pytest.raises(BadInput) as caught:
        servo_capacitor_tiles(servo_c)
    assert caught.value.argument == "--cs"


# Series chains

def chain_path(tiles, source, drain):
    """The units from source to drain through the tiles' nets, or None where the chain breaks."""
    units = [unit.nets for tile, _ in tiles for unit in tile.plan.units if unit.device != "."]
    by_source = {}
    for nets in units:
        by_source.setdefault(nets["s"], []).append(nets)
    path, node = [], source
    while node != drain:
        following = by_source.get(node, [])
        if len(following) != 1:
            return None
        path.append(following[0])
        node = following[0]["d"]
    return path


@pytest.mark.parametrize("count", [16, 17, 40, 64])
def test_series_tiles_keep_every_chain_whole(count):
    print(f"planning a chain of {count} units")
    tiles = series_tiles("pfet_01v8_lvt", 0.42, 20, [("x", "vdd", "top", "gate", count)], "chain")
    path = chain_path(tiles, "vdd", "top")
    assert path is not None and len(path) == count
    assert {nets["g"] for nets in path} == {"gate"}
    for tile, _ in tiles:
        assert len(tile.plan.rows) <= 16
        assert len(devices_in(tile)) <= 52


@pytest.mark.parametrize("order", [1, -1], ids=["smaller-first", "smaller-last"])
def test_series_tiles_take_the_least_outline(order, monkeypatch):
    sizes = dict(zip(area.CHAIN_COLUMNS, [300.0, 200.0, 400.0, 250.0][::order]))
    monkeypatch.setattr(area, "chain_tiles",
                        lambda dev, w, l, columns, side, name, rail, **kit: [fake_part(sizes[side], 1.0, [])])
    found = series_tiles("nfet_01v8_lvt", 1, 20, [("x", "a", "b", "g", 2)], "chain")
    assert area.outline(found[0][0]) == pytest.approx((min(sizes.values()), 1.0))


# The biquad's floorplan

@pytest.fixture(scope="module")
def floorplan():
    print("planning the biquad's tiles")
    return {tile.name: (tile, connections) for tile, connections in biquad_tiles(Sizes())}


def devices_in(tile):
    return Counter(unit.device for unit in tile.plan.units if unit.device != ".")


def test_floorplan_has_a_pair_tile_per_pair(floorplan):
    pairs = [name for name in floorplan if "_pair" in name]
    assert len(pairs) == sum(sizing.PAIRS.values()) + 1
    for name, count in {**sizing.PAIRS, "servo": 1}.items():
        assert len([pair for pair in pairs if pair.startswith(f"{name}_")]) == count


def test_floorplan_arrays_hold_every_device(floorplan):
    transconductors = len(sizing.PAIRS)
    pairs = sum(sizing.PAIRS.values())
    main_pairs = pairs - sizing.PAIRS["ota3"]
    for name in ("biquad_ncascode", "biquad_pcascode"):
        assert len(devices_in(floorplan[name][0])) == 2 * pairs + 2 * transconductors

    # The main loads with their two references, and the servo's load and its reference
    assert len(floorplan["biquad_loads"][0].plan.groups) == 2 + 2 * main_pairs + 2
    assert {"servo_lr", "v3"} <= set(floorplan["biquad_loads"][0].plan.groups)
    assert len(floorplan["biquad_qloads"][0].plan.groups) == 1 + 2 * sizing.PAIRS["ota3"]
    assert len(devices_in(floorplan["biquad_translinear"][0])) == 6

    # Each main tail takes the bank's four units of the shared diode's half width
    tails = floorplan["biquad_tails"][0]
    drains = {unit.device: unit.nets["d"] for unit in tails.plan.units if unit.device != "."}
    units = devices_in(tails)
    main = [units[letter] for letter, drain in drains.items() if drain.startswith(("ota1_t", "ota2_t"))]
    assert main == [4] * main_pairs
    assert tails.plan.w == Sizes().diode.w / 2


def test_floorplan_puts_a_cascode_over_every_tail(floorplan):
    tails = floorplan["biquad_tails"][0]
    cascodes = floorplan["biquad_tcascode"][0]
    below = {unit.nets["d"]: unit.device for unit in tails.plan.units if unit.device != "."}
    above = {unit.nets["s"]: unit.device for unit in cascodes.plan.units if unit.device != "."}
    tail_units, cascode_units = devices_in(tails), devices_in(cascodes)
    for drain, letter in below.items():
        assert drain in above, drain
        assert cascode_units[above[drain]] == tail_units[letter], drain
    gates = {unit.nets["g"] for unit in cascodes.plan.units if unit.device != "."}
    assert gates == {"vct"}
    assert cascodes.plan.w == Sizes().tail_cascode.w / 2


# The servo as drawn

def drawn_gate_area():
    """Gate area of the servo's netlist by device kind, um2."""
    found = Counter()
    for line in servo.servo().splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            found[MODELS[match.group(6)]] += float(match.group(7)) * float(match.group(8))
    return found


def planned_gate_area(tiles):
    found = Counter()
    for tile, _ in tiles:
        units = sum(devices_in(tile).values())
        found[tile.plan.dev] += units * tile.plan.w * tile.plan.l
    return found


def servo_load_area(floorplan):
    loads = floorplan["biquad_loads"][0]
    letters = {letter for group in ("servo_lr", "v3") for letter in loads.plan.groups[group]}
    units = sum(count for letter, count in devices_in(loads).items() if letter in letters)
    return units * loads.plan.w * loads.plan.l


def test_floorplan_counts_the_drawn_servo(floorplan):
    servo_tiles = [part for name, part in floorplan.items() if name.startswith("servo_")]
    planned = planned_gate_area(servo_tiles + servo_capacitor_tiles(servo.CAPACITANCE))
    planned["pfet_01v8_lvt"] += servo_load_area(floorplan)
    drawn = drawn_gate_area()
    print("servo gate area, planned against drawn: " + ", ".join(
        f"{kind} {planned[kind]:.1f} um2 against {drawn[kind]:.1f} um2" for kind in sorted(drawn)))
    assert sorted(planned) == sorted(drawn)

    # A stage of an odd count of units takes one more in the two rows of its array
    units, _, _, _ = servo_parts()
    extra = sum((count % 2) * width * length for (_, width, length), devices in units.items()
                for _, _, _, count in devices)
    print(f"odd stages add {extra:.1f} um2 of nfet gate")
    assert planned["pfet_01v8_lvt"] == pytest.approx(drawn["pfet_01v8_lvt"])
    assert planned["nfet_01v8_lvt"] == pytest.approx(drawn["nfet_01v8_lvt"] + extra)


def test_floorplan_follows_the_servo_module(monkeypatch):
    units, chains, _, _ = servo_parts()
    tail = [count for drain, gate, source, count in units[("nfet_01v8_lvt", *servo.OUTPUT_UNIT)]
            if drain == "servo_output_tail_m"]
    assert tail == [servo.OUTPUT_TAIL_UNITS]
    monkeypatch.setattr(servo, "OUTPUT_TAIL_UNITS", 2 * servo.OUTPUT_TAIL_UNITS)
    units, _, _, _ = servo_parts()
    tail = [count for drain, gate, source, count in units[("nfet_01v8_lvt", *servo.OUTPUT_CASCODE)]
            if drain == "servo_ot"]
    assert tail == [2 * 22]
    lengths = {label: count for listed in chains.values() for label, _, _, _, count in listed}
    assert lengths["servo_integral_mirror"] == lengths["servo_integral_copy"] == servo.INTEGRAL_MIRROR[2]
    for edge in ("upper", "lower"):
        assert lengths[f"servo_{edge}_mirror_diode"] == lengths[f"servo_{edge}_mirror_copy"] == clamp.MIRROR[2]
    assert lengths["servo_upper_sense"] == clamp.UPPER_CHAIN
    assert lengths["servo_lower_reference"] == clamp.LOWER_CHAIN


def test_servo_tiles_refuse_an_output_pair_without_a_pattern(monkeypatch):
    monkeypatch.setattr(servo, "OUTPUT_PAIR_UNITS", 3)
    with pytest.raises(BadInput) as caught:
        area.servo_tiles(Sizes())
    assert caught.value.argument == "servo"


def test_servo_tiles_without_the_clamp_module_fail(monkeypatch):
    monkeypatch.delattr(clamp, "MIRROR")
    with pytest.raises(AttributeError, match="MIRROR"):
        servo_parts()


def test_demo_estimate_holds_its_parts(floorplan):
    print("estimating the demo point's area")
    found = biquad_area(Sizes(), 5e-12, sizing.SERVO_CAPACITOR)
    tiles = sum(box_area(tile.drawn.outline) for tile, _ in floorplan.values())
    servo_tiles = sum(box_area(tile.drawn.outline) for name, (tile, _) in floorplan.items()
                      if name.startswith("servo_"))
    capacitor = sum(box_area(tile.drawn.outline) for tile, _ in servo_capacitor_tiles(sizing.SERVO_CAPACITOR))
    print(f"tiles {tiles:.0f} um2, servo {servo_tiles:.0f} um2, servo capacitor {capacitor:.0f} um2, packed "
          f"{found.transistors:.0f} um2, MIM {found.mim:.0f} um2")
    assert found.servo_capacitor == pytest.approx(capacitor)
    assert found.servo == pytest.approx(servo_tiles)
    assert found.servo_units == servo.capacitor_units(sizing.SERVO_CAPACITOR)
    assert found.transistors >= tiles + capacitor
    assert found.area == max(found.transistors, found.mim)
    assert found.mim == pytest.approx(box_area(mim_array(5e-12).drawn.outline))
    assert isinstance(found, Area)


@pytest.mark.xfail(strict=True, reason="the floorplan's tiles, the drawn servo's and its capacitor's 89 MOS units "
                                       "come to about 455,400 um2 against the 50,000 um2 area limit at the demo point")
def test_demo_estimate_inside_the_area_limit():
    assert biquad_area(Sizes(), 5e-12, sizing.SERVO_CAPACITOR).area <= sizing.AREA_LIMIT
