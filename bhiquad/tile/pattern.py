# Patterns and centroids

import math
import re
import string
from fractions import Fraction

from ..errors import BadInput
from ..pdk.sky130 import DBU

DUMMY = "."
LETTERS = string.ascii_uppercase
ARRAY_LETTERS = string.ascii_uppercase + string.ascii_lowercase
MAX_UNITS = 64


def parse_ratio(text):
    """Turn '1:2:2' into [1, 2, 2]; every term a whole number of at least 1."""
    if not isinstance(text, str) or not re.fullmatch(r"\s*\d+(\s*:\s*\d+)+\s*", text):
        raise BadInput("--ratio", f"{text!r} is not a ratio such as 1:1 or 1:2:2")
    terms = [int(term) for term in text.split(":")]
    if any(term < 1 for term in terms):
        raise BadInput("--ratio", f"every term of {text!r} must be at least 1")
    if len(terms) > len(LETTERS):
        raise BadInput("--ratio", f"{text!r} has more than {len(LETTERS)} devices")
    if 2 * sum(terms) > MAX_UNITS:
        raise BadInput("--ratio", f"{text!r} needs {2 * sum(terms)} units, more than the {MAX_UNITS} of one row")
    return terms


def ratio_row(terms):
    """A mirror-symmetric row with every device split into two half-width units.

    The left half holds each device's units in order (A first), the right half mirrors it,
    so 1:1:1:1 gives ABCDDCBA and 1:2 gives ABBBBA.
    """
    half = "".join(LETTERS[index] * term for index, term in enumerate(terms))
    return half + half[::-1]


def parse_pattern(text, letters=LETTERS, in_order=True):
    """Split 'ABBA/BAAB' into rows and check the letters; raise BadInput on a bad pattern.

    The tiles with fixed roles take upper-case letters in order from A. An array names its
    devices itself, so it passes ARRAY_LETTERS and in_order=False.
    """
    if not isinstance(text, str) or not text.strip():
        raise BadInput("--pattern", "the pattern is empty")
    rows = text.strip().split("/")
    if any(not row for row in rows):
        raise BadInput("--pattern", f"{text!r} has an empty row")
    if len({len(row) for row in rows}) != 1:
        raise BadInput("--pattern", f"the rows of {text!r} are not all of one length")
    used = sorted(set("".join(rows)) - {DUMMY})
    bad = [char for char in used if char not in letters]
    if bad:
        allowed = "A, B, C ..." if letters == LETTERS else "A to Z, a to z"
        raise BadInput("--pattern", f"{text!r} holds {bad[0]!r}; use {allowed} and '.' for a dummy")
    if not used:
        raise BadInput("--pattern", f"{text!r} has no device")
    if not in_order:
        return rows
    expected = list(LETTERS[:len(used)])
    if used != expected:
        missing = sorted(set(expected) - set(used))[0]
        raise BadInput("--pattern", f"{text!r} skips device {missing}")
    return rows


def add_dummies(rows, count):
    """Add count dummy columns at each end, and dummy rows too where there are several rows."""
    if count < 0:
        raise BadInput("--dummies", f"{count} is negative")
    rows = [DUMMY * count + row + DUMMY * count for row in rows]
    if len(rows) > 1:
        blank = DUMMY * len(rows[0])
        rows = [blank] * count + rows + [blank] * count
    return rows


def devices(rows):
    return sorted(set("".join(rows)) - {DUMMY})


def unit_counts(rows):
    joined = "".join(rows)
    return {letter: joined.count(letter) for letter in devices(rows)}


def centroids(positions):
    """Exact centroid per device from {letter: [(x, y), ...]} in database units."""
    result = {}
    for letter, points in positions.items():
        count = len(points)
        result[letter] = (Fraction(sum(x for x, _ in points), count),
                          Fraction(sum(y for _, y in points), count))
    return result


def centroid_spread(positions):
    """Largest distance between any two device centroids, in database units."""
    points = list(centroids(positions).values())
    if not points:
        raise ValueError("no device to take a centroid of")
    return max(math.hypot(x0 - x1, y0 - y1) for x0, y0 in points for x1, y1 in points)


def in_um(value):
    return f"{float(value) * DBU:.4f}".rstrip("0").rstrip(".")


def check_centroids(positions, tolerance=1, argument="--pattern"):
    """Refuse a placement whose device centroids do not coincide within tolerance (dbu).

    The message gives the distances in um of the drawn tile, so positions must be the
    slots' real places in database units.
    """
    spread = centroid_spread(positions)
    if spread > tolerance:
        found = centroids(positions)
        listed = ", ".join(f"{letter} at ({in_um(x)}, {in_um(y)})" for letter, (x, y) in sorted(found.items()))
        raise BadInput(argument, f"centroids do not coincide ({in_um(spread)} um apart): {listed} um")
    return spread


def group_positions(positions, groups):
    """Merge the positions of {letter: points} into {group: points}; a letter in no group is its own."""
    owner = {letter: group for group, letters in (groups or {}).items() for letter in letters}
    merged = {}
    for letter, points in positions.items():
        merged.setdefault(owner.get(letter, letter), []).extend(points)
    return merged
