# Mirror tile placement and centroids

import copy

import pytest

from bhiquad import BadInput
from bhiquad.tile import mirror
from bhiquad.tile.grid import draw_plan
from bhiquad.tile.pattern import check_centroids

from conftest import DUMMY_COUNTS, EXACT, RATIOS, built, drain_of, drawn_centroids, drawn_gates, plan_centroids, spread


def refused(argument, **kwargs):
    with pytest.raises(BadInput) as caught:
        mirror(**kwargs)
    assert caught.value.argument == argument
    assert str(caught.value).startswith(f"{argument}: ")
    return str(caught.value)


def shifted(tile, centres):
    """Move plan centroids into the drawn frame."""
    shift = tile.drawn.shift.disp
    return {key: (x + shift.x, y + shift.y) for key, (x, y) in centres.items()}


def assert_centred(tile, folder):
    """Plan and drawing both put every device's centroid within 1 dbu of every other."""
    planned = plan_centroids(tile)
    assert spread(planned) <= 1, planned

    # Compare the drawn gates, grouped by drain net, with the plan
    drawn = drawn_centroids(tile.plan, tile.drawn, folder)
    drains = drain_of(tile)
    assert sorted(drawn) == sorted(drains.values())
    assert spread(drawn) <= 1, drawn
    for letter, (x, y) in shifted(tile, planned).items():
        drawn_x, drawn_y = drawn[drains[letter]]
        assert abs(drawn_x - x) <= 1 and abs(drawn_y - y) <= 1, (letter, (x, y), (drawn_x, drawn_y))


# Exact command of finding R1

def test_exact_command_gives_four_centred_devices(tmp_path):
    tile = built(**EXACT)
    assert tile.plan.rows == [".ABCDDCBA."]
    assert sorted(tile.plan.gate_centres()) == ["A", "B", "C", "D"]
    assert sorted(drain_of(tile).values()) == ["in", "out1", "out2", "out3"]
    assert_centred(tile, tmp_path)


@pytest.mark.parametrize("dummies", DUMMY_COUNTS)
@pytest.mark.parametrize("ratio", RATIOS)
def test_ratio_centred(ratio, dummies, tmp_path):
    assert_centred(built(ratio=ratio, dummies=dummies, ring="nwell"), tmp_path)


@pytest.mark.parametrize("ratio", ["1:2", "1:1:1:1"])
def test_nfet_ratio_centred(ratio, tmp_path):
    assert_centred(built(dev="nfet_01v8_lvt", ratio=ratio, ring="psub"), tmp_path)


@pytest.mark.parametrize("w, l", [(0.84, 1.0), (3.0, 1.5), (16.0, 20.0)])
def test_sizes_at_the_limits_centred(w, l, tmp_path):
    assert_centred(built(w=w, l=l, ratio="1:1:1:1", ring="nwell"), tmp_path)


def test_every_slot_holds_one_unit():
    for ratio in RATIOS:
        for dummies in DUMMY_COUNTS:
            plan = built(ratio=ratio, dummies=dummies, ring="nwell").plan
            row = plan.rows[0]
            assert [unit.device for unit in plan.units] == list(row)
            assert [unit.column for unit in plan.units] == list(range(len(row)))
            assert row[:dummies] == row[len(row) - dummies:] == "." * dummies


def test_dummies_sit_on_the_rail():
    for dev, rail in [("pfet_01v8_lvt", "vdd"), ("nfet_01v8_lvt", "vss")]:
        plan = built(dev=dev, ratio="1:2", dummies=2).plan
        dummies = [unit for unit in plan.units if unit.device == "."]
        assert len(dummies) == 4
        assert all(unit.nets == {"d": rail, "g": rail, "s": rail} for unit in dummies)


# Unequal patterns and swapped slots

@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "BBAA"])
def test_unequal_pattern_refused(pattern):
    assert "centroids do not coincide" in refused("--pattern", pattern=pattern)


def test_pattern_near_centre_refused_by_placement():
    refused("--pattern", pattern="AABBBABA")


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


@pytest.mark.parametrize("l", [2.0, 1.0, 1.005])
def test_refusal_gives_the_drawn_distance_in_um(l):
    # A of AABBBB centres on slot 0.5 and B on slot 3.5
    plan = mirror(dev="pfet_01v8_lvt", l=l, ratio="1:1", ring="nwell").plan
    pitch = plan.units[1].x - plan.units[0].x
    message = refused("--pattern", pattern="AABBBB", dummies=1, l=l)
    print(message)
    assert f"centroids do not coincide ({um(3 * pitch)} um apart)" in message
    assert "dbu" not in message


# A pattern of 64 units and one of 65, both centred
ROW_64 = "AB" * 16 + "BA" * 16
ROW_65 = "AB" * 16 + "." + "BA" * 16


def test_pattern_of_64_units_accepted():
    tile = mirror(dev="pfet_01v8_lvt", w=2, l=1, pattern=ROW_64, dummies=1, ring="nwell")
    assert len(tile.plan.rows[0]) == 66
    assert check_centroids(tile.plan.gate_centres()) <= 1


def test_pattern_of_65_units_refused():
    assert "more than 64 units" in refused("--pattern", dev="pfet_01v8_lvt", w=2, l=1, pattern=ROW_65, dummies=1)


@pytest.mark.parametrize("pattern, odd", [("ABBBA", "B"), ("BAAAB", "A")])
def test_odd_half_width_count_refused(pattern, odd):
    assert f"device {odd} has an odd count" in refused("--pattern", pattern=pattern)


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB"])
def test_even_half_width_count_accepted(pattern):
    assert mirror(dev="pfet_01v8_lvt", pattern=pattern, ring="nwell").plan.rows == [f".{pattern}."]


def test_valid_pattern_accepted(tmp_path):
    tile = built(pattern="BAAB", dummies=0)
    assert tile.plan.rows == ["BAAB"]
    assert_centred(tile, tmp_path)


def swapped(plan, first, second):
    """A copy of the plan with the devices and nets of two slots exchanged."""
    plan = copy.deepcopy(plan)
    one, other = plan.units[first], plan.units[second]
    one.device, other.device = other.device, one.device
    one.nets, other.nets = other.nets, one.nets
    return plan


SWAP_TILE = {"dev": "pfet_01v8_lvt", "ratio": "1:2", "dummies": 1, "ring": "nwell"}
A_SLOTS = [1, 6]
B_SLOTS = [2, 3, 4, 5]
SWAPS = [(a, b) for a in A_SLOTS for b in B_SLOTS] + [(b, a) for a in A_SLOTS for b in B_SLOTS]


@pytest.mark.parametrize("first, second", SWAPS, ids=[f"{first}-{second}" for first, second in SWAPS])
def test_swapped_slots_fail_the_centroid_check(first, second):
    tile = mirror(**SWAP_TILE)
    assert tile.plan.rows == [".ABBBBA."]
    assert check_centroids(tile.plan.gate_centres()) <= 1

    # Swap one A slot with one B slot
    plan = swapped(tile.plan, first, second)
    assert sorted(unit.device for unit in plan.units) == sorted(tile.plan.rows[0])
    with pytest.raises(BadInput):
        check_centroids(plan.gate_centres())


@pytest.mark.parametrize("first, second", [(1, 2), (5, 6)])
def test_swapped_slots_seen_in_the_drawing(first, second, tmp_path):
    plan = swapped(mirror(**SWAP_TILE).plan, first, second)
    drawn = draw_plan(plan)
    groups = drawn_gates(plan, drawn, tmp_path)
    assert sorted(len(boxes) for net, boxes in groups.items()) == [2, 2, 4]
    centres = drawn_centroids(plan, drawn, tmp_path)
    assert spread(centres) > 1


# Argument limits

@pytest.mark.parametrize("l", [1.0, 20.0])
def test_length_at_the_limits_accepted(l):
    assert built(l=l, ring="nwell").plan.l == l


@pytest.mark.parametrize("l", [0.99, 20.01, 0, -2])
def test_length_past_the_limits_refused(l):
    refused("--l", l=l)


@pytest.mark.parametrize("w", [0.84, 16.0])
def test_width_at_the_limits_accepted(w):
    assert built(w=w, ring="nwell").plan.w == w / 2


@pytest.mark.parametrize("w", [0.83, 16.02, 0, -2])
def test_width_past_the_limits_refused(w):
    refused("--w", w=w)


@pytest.mark.parametrize("value", [float("nan"), "2", None, True])
def test_size_not_a_number_refused(value):
    refused("--w", w=value)
    refused("--l", l=value)


def test_unknown_device_refused():
    refused("--dev", dev="nfet_99")


@pytest.mark.parametrize("dev, ring", [("pfet_01v8_lvt", "psub"), ("nfet_01v8_lvt", "nwell"),
                                       ("nfet_01v8_lvt", "deepnwell")])
def test_wrong_ring_refused(dev, ring):
    refused("--ring", dev=dev, ring=ring)


@pytest.mark.parametrize("dummies", [-1, 1.5, "1", True])
def test_bad_dummy_count_refused(dummies):
    refused("--dummies", dummies=dummies)


def test_mirror_takes_one_row():
    refused("--pattern", pattern="ABBA/BAAB")


def test_reference_needs_even_unit_count():
    refused("--pattern", pattern="BAB")


# Known misses

def test_output_needs_even_unit_count():
    refused("--pattern", pattern="ABA")


@pytest.mark.parametrize("ratio", ["1:1", "1:1:1:1"])
def test_length_off_grid_refused(ratio):
    refused("--l", l=2.003, ratio=ratio)


@pytest.mark.parametrize("w", [2.002, 2.005])
def test_width_off_grid_refused_or_drawn_as_listed(w, tmp_path):
    try:
        tile = mirror(dev="pfet_01v8_lvt", w=w, ring="nwell")
    except BadInput as error:
        assert error.argument == "--w"
        return
    boxes = [box for boxes in drawn_gates(tile.plan, tile.drawn, tmp_path).values() for box in boxes]
    assert all(abs(box.height() * tile.drawn.layout.dbu - tile.plan.w) < 1e-9 for box in boxes)
