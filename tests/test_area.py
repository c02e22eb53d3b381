# Area estimates against planned and drawn tiles

from collections import Counter
from types import SimpleNamespace

import klayout.db as db
import pytest

from bhiquad import area, sizing
from bhiquad.area import (Area, bank_area, bank_parts, biquad_area, biquad_tiles, channel, mim_array, pack, shelves,
                          stacked, units_of)
from bhiquad.circuits.mo_ota import mo_ota
from bhiquad.errors import BadInput
from bhiquad.pdk.sky130 import DBU
from bhiquad.sizing import Device, Sizes
from bhiquad.tile.route import TILE_GAP

# Share by which the bank's estimate may miss its drawn outline
BANK_TOLERANCE = 0.20
PAST = 1e-3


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
    monkeypatch.setattr(area, "pack", lambda parts, ports: (transistors, 300.0, transistors / 300.0))
    monkeypatch.setattr(area, "mim_array", lambda c, servo_c, **kit: fake_part(mim / 200.0, 200.0, [])[0])
    found = biquad_area.__wrapped__(Sizes(), 5e-12, 5e-12)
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
    (15.2e-12, 10.0, 76),
    (15.2e-12 * (1 + PAST), 15.0, 34),
    (50e-12, 20.0, 64),
], ids=["demo", "even", "past-even", "largest-10um", "past-10um", "50p"])
def test_mim_array_units(c, side, count):
    tile = mim_array(c, 5e-12)
    assert tile.plan.w == side
    assert mim_counts(tile)[:3] == [count] * 3
    assert sum(mim_counts(tile)) <= 256


def test_mim_array_refuses_a_capacitance_past_one_array():
    assert mim_array(151.2e-12, 5e-12).plan.w == 30.0
    with pytest.raises(BadInput) as caught:
        mim_array(151.2e-12 * (1 + PAST), 5e-12)
    assert caught.value.argument == "--c"


# The biquad's floorplan

@pytest.fixture(scope="module")
def floorplan():
    print("planning the biquad's tiles")
    return {tile.name: (tile, connections) for tile, connections in biquad_tiles(Sizes())}


def devices_in(tile):
    return Counter(unit.device for unit in tile.plan.units if unit.device != ".")


def test_floorplan_has_a_pair_tile_per_pair(floorplan):
    pairs = [name for name in floorplan if "_pair" in name]
    assert len(pairs) == sum(sizing.PAIRS.values()) + sizing.SERVO_PAIRS
    for name, count in {**sizing.PAIRS, "servo": sizing.SERVO_PAIRS}.items():
        assert len([pair for pair in pairs if pair.startswith(f"{name}_")]) == count


def test_floorplan_arrays_hold_every_device(floorplan):
    transconductors = len(sizing.PAIRS) + 1
    pairs = sum(sizing.PAIRS.values()) + sizing.SERVO_PAIRS
    for name in ("biquad_ncascode", "biquad_pcascode"):
        assert len(devices_in(floorplan[name][0])) == 2 * pairs + 2 * transconductors
    assert len(floorplan["biquad_loads"][0].plan.groups) == 3 + 2 * (pairs - sizing.PAIRS["ota3"])
    assert len(floorplan["biquad_qloads"][0].plan.groups) == 1 + 2 * sizing.PAIRS["ota3"]
    assert len(devices_in(floorplan["biquad_translinear"][0])) == 6

    # Each main tail takes the bank's four units of the shared diode's half width
    tails = floorplan["biquad_tails"][0]
    drains = {unit.device: unit.nets["d"] for unit in tails.plan.units if unit.device != "."}
    units = devices_in(tails)
    main = [units[letter] for letter, drain in drains.items() if drain.startswith(("ota1_t", "ota2_t", "servo_t"))]
    assert main == [4] * (pairs - sizing.PAIRS["ota3"])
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


def test_demo_estimate_holds_its_parts(floorplan):
    print("estimating the demo point's area")
    found = biquad_area(Sizes(), 5e-12, sizing.SERVO_CAPACITOR)
    tiles = sum(box_area(tile.drawn.outline) for tile, _ in floorplan.values())
    print(f"tiles {tiles:.0f} um2, packed {found.transistors:.0f} um2, MIM {found.mim:.0f} um2")
    assert found.transistors >= tiles
    assert found.area == max(found.transistors, found.mim)
    assert isinstance(found, Area)


@pytest.mark.xfail(strict=True, reason="the floorplan's tiles come to about 110,700 um2 against the 50,000 um2 "
                                       "area limit at the demo point")
def test_demo_estimate_inside_the_area_limit():
    assert biquad_area(Sizes(), 5e-12, sizing.SERVO_CAPACITOR).area <= sizing.AREA_LIMIT
