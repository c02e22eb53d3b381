# Pair tile placement, centroids and command line

import copy

import pytest

from bhiquad import BadInput
from bhiquad.tile import pair
from bhiquad.tile.grid import draw_plan, straps
from bhiquad.tile.pattern import check_centroids

from conftest import (cli_env, drain_of, drawn_centroids, drawn_gates, plan_centroids, read_gds, run_cli,
                      spread, x_lines)

PATTERNS = ["ABBA/BAAB", "AB/BA", "ABBA", "ABAB/BABA"]
DUMMY_COUNTS = [0, 1, 2]
EXACT_ARGS = ["--dev", "nfet_01v8_lvt", "--w", "4", "--l", "2", "--pattern", "ABBA/BAAB", "--ring", "psub"]
ENDINGS = ("gds", "spice", "lef")


def refused(argument, **kwargs):
    with pytest.raises(BadInput) as caught:
        pair(**kwargs)
    assert caught.value.argument == argument
    return str(caught.value)


def assert_centred(tile, folder):
    planned = plan_centroids(tile)
    assert sorted(planned) == ["A", "B"]
    assert spread(planned) <= 1, planned
    drawn = drawn_centroids(tile.plan, tile.drawn, folder)
    assert sorted(drawn) == ["da", "db"]
    assert spread(drawn) <= 1, drawn


# Centroids of every accepted pattern

@pytest.mark.parametrize("dummies", DUMMY_COUNTS)
@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("dev", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_pattern_centred(dev, pattern, dummies, tmp_path):
    print(f"pair {dev} {pattern} with {dummies} dummies")
    tile = pair(dev=dev, w=4, l=2, pattern=pattern, dummies=dummies)
    assert_centred(tile, tmp_path)


@pytest.mark.parametrize("dummies, rows", [(0, ["ABBA", "BAAB"]), (1, ["......", ".ABBA.", ".BAAB.", "......"]),
                                           (2, ["." * 8] * 2 + ["..ABBA..", "..BAAB.."] + ["." * 8] * 2)])
def test_dummy_rows_and_columns(dummies, rows):
    assert pair(pattern="ABBA/BAAB", dummies=dummies).plan.rows == rows


def test_single_row_gets_dummy_columns_only():
    assert pair(pattern="ABBA", dummies=2).plan.rows == ["..ABBA.."]


# Swapping an A slot with a B slot moves both centroids

SLOTS = [(0, 0), (0, 3), (1, 1), (1, 2)]
OTHERS = [(0, 1), (0, 2), (1, 0), (1, 3)]
SWAPS = [(a, b) for a in SLOTS for b in OTHERS] + [(b, a) for a in SLOTS for b in OTHERS]


def swapped(plan, first, second):
    plan = copy.deepcopy(plan)
    where = {(unit.row, unit.column): unit for unit in plan.units}
    one, other = where[first], where[second]
    one.device, other.device = other.device, one.device
    one.nets, other.nets = other.nets, one.nets
    return plan


@pytest.mark.parametrize("first, second", SWAPS, ids=[f"{a}-{b}" for a, b in SWAPS])
def test_swapped_slots_fail_the_centroid_check(first, second):
    tile = pair(pattern="ABBA/BAAB", dummies=0)
    assert check_centroids(tile.plan.gate_centres()) <= 1
    plan = swapped(tile.plan, first, second)
    assert {(unit.row, unit.column): unit.device for unit in plan.units}[first] != \
        {(unit.row, unit.column): unit.device for unit in tile.plan.units}[first]
    with pytest.raises(BadInput):
        check_centroids(plan.gate_centres())


@pytest.mark.parametrize("first, second", [((0, 0), (0, 1)), ((0, 1), (0, 0))])
def test_swapped_slots_seen_in_the_drawing(first, second, tmp_path):
    plan = swapped(pair(pattern="ABBA/BAAB", dummies=0).plan, first, second)
    drawn = draw_plan(plan)
    assert sorted(len(boxes) for boxes in drawn_gates(plan, drawn, tmp_path).values()) == [4, 4]
    assert spread(drawn_centroids(plan, drawn, tmp_path)) > 1


# Netlist, tracks and straps

def test_netlist_of_the_exact_command():
    tile = pair(dev="nfet_01v8_lvt", w=4, l=2, pattern="ABBA/BAAB", dummies=1, ring="psub")
    deck = tile.spice()
    assert ".subckt pair vss s ga gb da db" in deck
    lines = x_lines(deck)
    assert len(lines) == 24
    devices = [line for line in lines if not line["name"].startswith("dummy")]
    assert sorted((line["d"], line["g"], line["s"]) for line in devices) == \
        [("da", "ga", "s")] * 4 + [("db", "gb", "s")] * 4
    assert all(line["w"] == 1 and line["l"] == 2 and line["b"] == "vss" for line in lines)
    assert all((line["d"], line["g"], line["s"]) == ("vss",) * 3 for line in lines if line["name"].startswith("dummy"))


def test_pfet_pair_sits_on_vdd():
    deck = pair(dev="pfet_01v8_lvt", w=4, l=2, pattern="AB/BA", ring="nwell").spice()
    assert ".subckt pair vdd s ga gb da db" in deck
    assert all(line["b"] == "vdd" and line["w"] == 2 for line in x_lines(deck))


def test_every_row_net_is_strapped_across_rows():
    plan = pair(pattern="ABBA/BAAB", dummies=1).plan
    assert straps(plan) == ["s", "ga", "gb", "da", "db"]
    assert straps(pair(pattern="ABBA", dummies=1).plan) == []


def test_rows_share_one_pitch():
    plan = pair(pattern="ABBA/BAAB", dummies=2).plan
    bottoms = sorted({unit.y for unit in plan.units})
    steps = {round(upper - lower, 6) for lower, upper in zip(bottoms, bottoms[1:])}
    assert len(steps) == 1, steps


def test_ports_labelled_in_the_drawing(tmp_path):
    tile = pair(pattern="ABBA/BAAB")
    tile.write(tmp_path)
    layout, top = read_gds(tmp_path / "pair.gds")
    labels = {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each() if shape.is_text()}
    assert labels == {"vss", "s", "ga", "gb", "da", "db"}
    assert "SIZE" in (tmp_path / "pair.lef").read_text()


# Refused placements

@pytest.mark.parametrize("pattern, says", [
    ("AABB", "centroids"),
    ("AB/AB", "centroids"),
    ("ABC/CBA", "A and B"),
    ("AAB/BBA", "centroids"),
    ("ABA/BAB", "centroids"),
    ("AAB/BAA", "equal counts"),
    ("AAAA", "A and B"),
])
def test_pattern_refused(pattern, says):
    assert says in refused("--pattern", pattern=pattern)


def test_refusal_gives_the_drawn_distance_in_um():
    # B's two units sit one slot right of A's in every row
    tile = pair(pattern="AB/BA")
    pitch_x = tile.plan.units[1].x - tile.plan.units[0].x
    message = refused("--pattern", pattern="AB/AB")
    print(message)
    assert f"centroids do not coincide ({pitch_x:g} um apart)" in message
    assert "dbu" not in message


def test_pattern_refused_before_its_units_are_judged():
    # Three units of 4/3 um are off the grid, and the pattern's centroids are the fault named
    assert "centroids" in refused("--pattern", pattern="AAB/BBA", w=4)
    assert "off the 5 nm grid" in refused("--w", pattern="AB/BA", w=4.002)


# 16 and 17 rows, 64 and 65 units in a row, every pattern centred

ROWS_16 = "/".join(["AB", "BA"] * 8)
ROWS_17 = "/".join(["AB", "BA"] * 4 + [".."] + ["AB", "BA"] * 4)
ROW_64 = "AB" * 16 + "BA" * 16
ROW_65 = "AB" * 16 + "." + "BA" * 16


def test_sixteen_rows_accepted():
    tile = pair(pattern=ROWS_16, w=8, dummies=0)
    assert len(tile.plan.rows) == 16
    assert check_centroids(tile.plan.gate_centres()) <= 1


def test_seventeen_rows_refused():
    assert "more than 16 rows" in refused("--pattern", pattern=ROWS_17, w=8, dummies=0)


def test_sixty_four_units_in_a_row_accepted():
    tile = pair(pattern=ROW_64, w=16, dummies=0)
    assert len(tile.plan.rows[0]) == 64
    assert check_centroids(tile.plan.gate_centres()) <= 1


def test_sixty_five_units_in_a_row_refused():
    assert "64 units in a row" in refused("--pattern", pattern=ROW_65, w=16, dummies=0)


def test_unit_width_from_the_device_width():
    assert "units of 0.4 um" in refused("--w", w=1.6, pattern="ABBA/BAAB")
    assert pair(w=1.68, pattern="ABBA/BAAB").plan.w == pytest.approx(0.42)


# Command line

def command(*changes, **options):
    words = list(EXACT_ARGS)
    for option, value in options.items():
        flag = "--" + option.replace("_", "-")
        if flag in words:
            index = words.index(flag)
            del words[index:index + 2]
        if value is not None:
            words += [flag, value]
    return ["tile", "pair", *words, *changes]


def test_exact_command_writes_three_files(tmp_path):
    run = run_cli(command("--out", str(tmp_path)))
    assert run.returncode == 0, run.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"pair.{ending}" for ending in ENDINGS)
    assert len(x_lines((tmp_path / "pair.spice").read_text())) == 24


def test_pfet_version(tmp_path):
    run = run_cli(command("--out", str(tmp_path), dev="pfet_01v8_lvt", ring="nwell", name="pair_p"))
    assert run.returncode == 0, run.stderr
    assert ".subckt pair_p vdd s ga gb da db" in (tmp_path / "pair_p.spice").read_text()


ERRORS = [
    ("rows-unequal", command(pattern="ABBA/BAA"), {}, "--pattern"),
    ("letter-skipped", command(pattern="AC/CA"), {}, "--pattern"),
    ("empty", command(pattern=""), {}, "--pattern"),
    ("empty-row", command(pattern="AB//BA"), {}, "--pattern"),
    ("not-centred", command(pattern="AABB"), {}, "--pattern"),
    ("three-devices", command(pattern="ABC/CBA"), {}, "--pattern"),
    ("lower-case", command(pattern="abba/baab"), {}, "--pattern"),
    ("unknown-device", command(dev="nfet_99"), {}, "--dev"),
    ("length-0.99", command(l="0.99"), {}, "--l"),
    ("width-0", command(w="0"), {}, "--w"),
    ("width-negative", command(w="-4"), {}, "--w"),
    ("unit-too-narrow", command(w="1.6"), {}, "--w"),
    ("ring-unknown", command(ring="deepnwell"), {}, "--ring"),
    ("ring-wrong-kind", command(ring="nwell"), {}, "--ring"),
    ("dummies-negative", command(dummies="-1"), {}, "--dummies"),
    ("kit-wrong-name", command("--pdk", "nokit"), {}, "--pdk"),
    ("kit-root-unset", command(), {"PDK_ROOT": None}, "PDK_ROOT"),
]


@pytest.mark.parametrize("words, changes, named", [case[1:] for case in ERRORS], ids=[case[0] for case in ERRORS])
def test_refused_and_nothing_written(words, changes, named, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    run = run_cli([*words, "--out", str(out)], env=cli_env(**changes))
    assert run.returncode == 2, run.stderr
    assert named in run.stderr
    assert "Traceback" not in run.stderr
    assert list(out.iterdir()) == []
