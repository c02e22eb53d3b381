# Ratio, pattern and centroid checks

from fractions import Fraction

import pytest

from bhiquad import BadInput
from bhiquad.tile.pattern import (DUMMY, add_dummies, centroid_spread, check_centroids, parse_pattern, parse_ratio,
                                  ratio_row, unit_counts)

# Slot pitch of a unit of W = 1 um and L = 2 um in the grid tiler, in database units
PITCH_X = 3060
PITCH_Y = 5000


def refused(call, argument, *args):
    with pytest.raises(BadInput) as caught:
        call(*args)
    assert caught.value.argument == argument
    assert str(caught.value).startswith(f"{argument}: ")
    return str(caught.value)


# Ratios

@pytest.mark.parametrize("text, terms", [
    ("1:1", [1, 1]),
    ("1:2", [1, 2]),
    ("2:3", [2, 3]),
    ("1:1:1:1", [1, 1, 1, 1]),
    (" 1 : 2 ", [1, 2]),
])
def test_ratio_parsed(text, terms):
    assert parse_ratio(text) == terms


def test_ratio_at_the_limits():
    assert parse_ratio(":".join(["1"] * 26)) == [1] * 26
    assert parse_ratio("1:1") == [1, 1]


def test_ratio_one_device_too_many():
    refused(parse_ratio, "--ratio", ":".join(["1"] * 27))


@pytest.mark.parametrize("text", ["0:1", "1:0", "1:1:0", "0:0"])
def test_ratio_zero_term_refused(text):
    assert "at least 1" in refused(parse_ratio, "--ratio", text)


@pytest.mark.parametrize("text", ["-1:1", "1:-1", "1:-2:1"])
def test_ratio_negative_term_refused(text):
    refused(parse_ratio, "--ratio", text)


@pytest.mark.parametrize("text", ["1:", ":1", "a:b", "1;1", "", "   ", "1", "1.5:1", "1::1", "1:1:"])
def test_ratio_garbled_refused(text):
    refused(parse_ratio, "--ratio", text)


def test_ratio_of_wrong_type_refused():
    refused(parse_ratio, "--ratio", None)
    refused(parse_ratio, "--ratio", 11)


@pytest.mark.parametrize("terms, row", [
    ([1, 1], "ABBA"),
    ([1, 2], "ABBBBA"),
    ([1, 3], "ABBBBBBA"),
    ([2, 3], "AABBBBBBAA"),
    ([1, 1, 1, 1], "ABCDDCBA"),
])
def test_ratio_row(terms, row):
    assert ratio_row(terms) == row
    assert unit_counts([row]) == {chr(ord("A") + index): 2 * term for index, term in enumerate(terms)}


# Patterns

@pytest.mark.parametrize("text, rows", [
    ("ABBA", ["ABBA"]),
    ("ABBA/BAAB", ["ABBA", "BAAB"]),
    (".ABBA.", [".ABBA."]),
    ("BAAB", ["BAAB"]),
])
def test_pattern_parsed(text, rows):
    assert parse_pattern(text) == rows


@pytest.mark.parametrize("text", ["AB/A", "ABBA/BAA", "A/AB/A"])
def test_pattern_rows_of_unequal_length_refused(text):
    assert "length" in refused(parse_pattern, "--pattern", text)


@pytest.mark.parametrize("text, missing", [("AC", "B"), ("ACCA", "B"), ("B", "A"), ("ABD", "C")])
def test_pattern_skipped_device_refused(text, missing):
    assert f"skips device {missing}" in refused(parse_pattern, "--pattern", text)


@pytest.mark.parametrize("text", ["", "   ", None])
def test_pattern_empty_refused(text):
    refused(parse_pattern, "--pattern", text)


@pytest.mark.parametrize("text", ["/", "AB//BA", "ABBA/"])
def test_pattern_empty_row_refused(text):
    refused(parse_pattern, "--pattern", text)


@pytest.mark.parametrize("text", ["abba", "ABbA", "AB1A", "A-BA", "A BA", "AB_A", "ABÄA", "AB,BA"])
def test_pattern_bad_character_refused(text):
    refused(parse_pattern, "--pattern", text)


def test_pattern_of_dummies_only_refused():
    assert "no device" in refused(parse_pattern, "--pattern", "....")


# Dummies

def test_dummies_added_at_each_end():
    assert add_dummies(["ABBA"], 0) == ["ABBA"]
    assert add_dummies(["ABBA"], 2) == ["..ABBA.."]


def test_dummies_add_rows_around_two_rows():
    assert add_dummies(["AB", "BA"], 1) == ["....", ".AB.", ".BA.", "...."]


def test_negative_dummies_refused():
    refused(add_dummies, "--dummies", ["ABBA"], -1)


# Centroid check

def slot_centres(rows):
    """Slot corners of every device of a pattern, bottom row first, in database units."""
    positions = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter != DUMMY:
                positions.setdefault(letter, []).append((column * PITCH_X, row_index * PITCH_Y))
    return positions


def test_common_centroid_patterns_pass():
    for text in ["ABBA", "ABCDDCBA", "ABBBBA", "AABBBBBBAA", "ABBA/BAAB", "A.BB.A"]:
        assert check_centroids(slot_centres(parse_pattern(text))) == 0


@pytest.mark.parametrize("text", ["AABB", "ABAB", "ABBAB", "AABB/AABB"])
def test_unequal_pattern_refused(text):
    assert "centroids do not coincide" in refused(check_centroids, "--pattern", slot_centres(parse_pattern(text)))


@pytest.mark.parametrize("text", ["AABBBABA", "AB/BA/AB"])
def test_pattern_off_by_part_of_a_slot_refused(text):
    refused(check_centroids, "--pattern", slot_centres(parse_pattern(text)))


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_refusal_gives_um(order):
    devices = {"A": [(0, 0), (2 * PITCH_X, 0)], "B": [(PITCH_X, 0), (2 * PITCH_X, 0), (3 * PITCH_X, 0)]}
    if order == "B first":
        devices = dict(reversed(list(devices.items())))
    message = refused(check_centroids, "--pattern", devices)
    print(message)
    assert message == "--pattern: centroids do not coincide (3.06 um apart): A at (3.06, 0), B at (6.12, 0) um"


def test_refusal_just_past_the_tolerance_gives_um():
    message = refused(lambda: check_centroids({"A": [(0, 0), (3, 0)], "B": [(0, 0)]}, argument="--count"), "--count")
    assert "(0.0015 um apart): A at (0.0015, 0), B at (0, 0) um" in message
    assert "dbu" not in message


def test_spread_at_one_dbu_passes_in_both_orders():
    near = [(0, 0), (2, 0)]
    far = [(2, 0)]
    assert check_centroids({"A": near, "B": far}) == 1
    assert check_centroids({"A": far, "B": near}) == 1


def test_spread_just_past_one_dbu_refused_in_both_orders():
    near = [(0, 0), (2, 0)]
    far = [(2, 0), (3, 0)]
    assert centroid_spread({"A": near, "B": far}) == Fraction(3, 2)
    refused(check_centroids, "--pattern", {"A": near, "B": far})
    refused(check_centroids, "--pattern", {"A": far, "B": near})


def test_spread_picks_the_worst_pair_in_any_order():
    devices = {"A": [(0, 0)], "B": [(0, 1)], "C": [(0, 40)]}
    assert centroid_spread(devices) == 40
    assert centroid_spread(dict(reversed(list(devices.items())))) == 40
    assert centroid_spread({"C": [(0, 0)], "B": [(0, 39)], "A": [(0, 40)]}) == 40


def test_spread_in_two_dimensions():
    assert centroid_spread({"A": [(0, 0)], "B": [(3, 4)]}) == 5


def test_spread_of_nothing_fails():
    with pytest.raises(ValueError):
        centroid_spread({})
    with pytest.raises(ValueError):
        check_centroids({})
