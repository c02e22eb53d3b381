# Biquad sizing

import importlib
import math
import re
from dataclasses import replace
from functools import lru_cache

import pytest

from bhiquad import sizing
from bhiquad.area import Area
from bhiquad.errors import BadInput
from bhiquad.pdk.sky130 import model_header
from bhiquad.sizing import (CORNERS, TEMPERATURES, Check, Device, Sizes, Sizing, SizingError, SizingRefused,
                            characteristic, check_design_inputs, checks, diode_deck, dominant_pair, node_offset,
                            parse_figures, parse_quantity, point_deck, roots, run_ngspice, sigma_f0, state_matrix,
                            thermal_voltage)

from conftest import cli_env, run_cli

UT = thermal_voltage(27.0)
F0 = 5e3
C = 5e-12
G = 2 * math.pi * F0 * C
W0 = 2 * math.pi * F0
PAST = 1e-3
EXACT_ARGS = ["build", "biquad", "--f0", "5k", "--c", "5p", "--qbias", "20n", "--inputs", "3", "--dry-run"]

# Limits as the specification gives them: name, limit, kind
LIMITS = [
    ("gate_drive_dmain", 4.0, "min"),
    ("sigma", 0.03, "max"),
    ("conductance", 0.007, "max"),
    ("copy_gain", 0.02, "max"),
    ("lag", 0.02, "max"),
    ("op_window", 0.010, "max"),
    ("area", 50000.0, "max"),
    ("headroom", 4.0, "min"),
]

# Canned tt figures at 27 C, rounded from a run at 5 kHz, 5 pF and a Q bias of 20 nA
QUANTITIES = ("gm", "id", "gds", "cgg", "cdd", "cdg", "gmbs")
POINT = {
    "pmain": (3.17e-7, 1.06e-8, 3.11e-9, 1.10e-13, 2.74e-15, 2.0e-14, 6.0e-8),
    "pq": (1.63e-7, 5.28e-9, 1.56e-9, 1.03e-13, 2.13e-15, 1.9e-14, 3.0e-8),
    "cmain": (2.90e-7, 1.06e-8, 6.52e-9, 3.24e-15, 5.69e-17, 1.0e-16, 6.0e-8),
    "cq": (1.49e-7, 5.28e-9, 3.49e-9, 3.04e-15, 6.14e-17, 1.0e-16, 3.0e-8),
    "kmain": (2.07e-7, 1.06e-8, 6.21e-9, 1.91e-15, 3.70e-19, 1.0e-16, 5.0e-8),
    "kq": (1.10e-7, 5.28e-9, 3.26e-9, 1.85e-15, 2.60e-19, 1.0e-16, 2.5e-8),
    "lmain": (1.10e-7, 1.05e-8, 2.16e-7, 1.32e-13, 2.55e-14, 1.0e-14, 2.0e-8),
    "lq": (5.33e-8, 5.25e-9, 1.12e-7, 6.63e-14, 1.34e-14, 1.0e-14, 1.0e-8),
}
CANNED = {f"{key}_{quantity}": value for key, values in POINT.items() for quantity, value in zip(QUANTITIES, values)}
CANNED.update(diode_v=0.301, load_gds_main=9.42e-10, load_gds_q=2.92e-10,
              load_gm_main=1.37e-7, load_id_main=1.05e-8, load_gm_q=6.9e-8, load_id_q=5.25e-9,
              room_n_main=0.15, room_n_q=0.16, room_p_main=0.4, room_p_q=0.4, room_tail=0.116,
              room_tail_cascode=0.3)
DRIVE = 6.0

# Canned floorplan area, um2, well inside the limit
CANNED_AREA = 20000.0

# The demo point's area estimate is above its limit (bhiquad build biquad ... --dry-run)
AREA_MISS = ("area estimate of the demo point is about 455,400 um2 against the 50,000 um2 limit, the drawn "
             "servo's transistor tiles taking 135,200 um2 of it and its capacitor's MOS tiles 143,700 um2")

POINT_NAMES = set(point_deck(Sizes(), {"main": 1e-8, "q": 1e-8, "ibias": 1e-8}, "", 27.0)[1])
DIODE_FIGURE = re.compile(r"(\w+)_t(\d+)")
SOURCE_LINE = re.compile(r"^I(\w+) \S+ \S+ (\S+)$", re.M)


@lru_cache(maxsize=None)
def headers():
    return {corner: model_header(corner) for corner in CORNERS}


def corner_of(deck):
    found = [corner for corner, header in headers().items() if header in deck]
    assert len(found) == 1, f"deck matches corners {found}"
    return found[0]


class Bench:
    """Stands in for ngspice: canned figures, the tail copy set against the deck's diode current,
    and every diode's |Vgs| given in Ut at its own temperature."""

    def __init__(self, changes=None, copy=1.0, drives=None):
        self.figures = {**CANNED, **(changes or {})}
        self.copy = copy
        self.drives = drives or {}
        self.currents = {}

    def __call__(self, deck, needed):
        if set(needed) == POINT_NAMES:
            currents = dict(SOURCE_LINE.findall(deck))
            figures = dict(self.figures, tail_i=self.copy * 2 * float(currents["d"]))
            return {name: figures[name] for name in needed}

        # Diode deck: one figure per diode and temperature
        corner = corner_of(deck)
        self.currents[corner] = {name: float(value) for name, value in SOURCE_LINE.findall(deck)}
        figures = {}
        for name in needed:
            match = DIODE_FIGURE.fullmatch(name)
            assert match, f"unexpected diode figure {name}"
            temp = TEMPERATURES[int(match.group(2))]
            drive = self.drives.get((match.group(1), corner, temp), DRIVE)
            figures[name] = drive * thermal_voltage(temp)
        return figures


def floorplan_of(value):
    """A stand-in for the floorplan that gives one area, um2."""
    def floorplan(sizes, c, servo_c, pdk_root=None, pdk=None):
        return Area(value, value, (0.0, 0.0), 0.0, (0.0, 0.0))
    return floorplan


def size(**inputs):
    """The sizing; with canned device figures it takes a canned area too, unless a test gives one."""
    if "runner" in inputs:
        inputs.setdefault("floorplan", floorplan_of(CANNED_AREA))
    return sizing.size(**inputs)


def n_of(figures, key):
    return figures[f"{key}_id"] / (figures[f"{key}_gm"] * UT)


# n3/n1 of the canned figures, which sets Q = (iref/qbias)(n3/n1)
N_RATIO = n_of(CANNED, "pq") / n_of(CANNED, "pmain")
IREF = 40e-9


def qbias_for(quality):
    return IREF * N_RATIO / quality


def output(figures, key):
    """Output conductance of one transconductor output, each stack divided by its cascode's gain."""
    nfet = 0.5 * figures[f"p{key}_gds"] * figures[f"c{key}_gds"] / (figures[f"c{key}_gm"] + figures[f"c{key}_gmbs"])
    pfet = figures[f"load_gds_{key}"] * figures[f"k{key}_gds"] / (figures[f"k{key}_gm"] + figures[f"k{key}_gmbs"])
    return nfet + pfet


def check_named(result, name):
    found = [check for check in result.checks if check.name == name]
    assert len(found) == 1, f"{len(found)} checks named {name}"
    return found[0]


def refused(bench, name, **inputs):
    with pytest.raises(SizingRefused) as caught:
        size(runner=bench, **inputs)
    assert caught.value.argument == name
    result = size(runner=bench, refuse=False, **inputs)
    assert [check.name for check in result.failed] == [name]
    return result


# Check level

def passing_sizing():
    result = Sizing(f0=F0, c=C, qbias=2e-8, iref=4e-8, sizes=Sizes())
    result.sigma_f0, result.lag, result.node_offset, result.area = 0.02, 0.001, 0.002, 20000.0
    result.largest_real = -0.01 * 2 * math.pi * F0
    result.headroom = (6.0, "room_n_main")
    return result, {"share": (0.001, "node1"), "copy_error": 0.005, "gate_drive": {"dmain": (6.0, "tt, 27 C")}}


def with_value(name, value):
    """A passing sizing with one check's value set."""
    result, figures = passing_sizing()
    if name == "gate_drive_dmain":
        figures["gate_drive"] = {"dmain": (value, "ss, 85 C")}
    elif name == "op_window":
        result.node_offset = value / sizing.OP_WINDOW_SIGMAS
    elif name == "sigma":
        result.sigma_f0 = value
    elif name in ("lag", "area"):
        setattr(result, name, value)
    elif name == "conductance":
        figures["share"] = (value, "node1")
    elif name == "headroom":
        result.headroom = (value, "room_p_q")
    else:
        figures["copy_error"] = value
    return checks(result, figures["share"], figures["copy_error"], figures["gate_drive"])


def beyond(limit, kind, sign):
    """The limit moved out (sign 1) or in (sign -1) by a part in a thousand."""
    return limit * (1 + sign * PAST) if kind == "max" else limit * (1 - sign * PAST)


def only_change(found, name):
    """The named check, with every other check still passing."""
    matches = [check for check in found if check.name == name]
    assert len(matches) == 1
    others = [check for check in found if check.name != name]
    assert all(check.passed for check in others)
    return matches[0]


def test_passing_sizing_passes_every_check():
    result, figures = passing_sizing()
    found = checks(result, figures["share"], figures["copy_error"], figures["gate_drive"])
    assert sorted(check.name for check in found) == sorted([name for name, _, _ in LIMITS] + ["poles"])
    assert all(check.passed for check in found)


@pytest.mark.parametrize("real, passed", [(-1e-3, True), (-1e-9, False), (0.0, False), (1e-3, False)])
def test_poles_check_needs_every_pole_on_the_left(real, passed):
    result, figures = passing_sizing()
    result.largest_real = real * 2 * math.pi * F0
    found = checks(result, figures["share"], figures["copy_error"], figures["gate_drive"])
    assert check_named(type("R", (), {"checks": found})(), "poles").passed is passed


@pytest.mark.parametrize("name, limit, kind", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_check_limit(name, limit, kind):
    outside = only_change(with_value(name, beyond(limit, kind, 1)), name)
    inside = only_change(with_value(name, beyond(limit, kind, -1)), name)
    assert not outside.passed
    assert "FAIL" in outside.line()
    assert inside.passed
    assert inside.line().endswith(": pass")
    assert outside.limit == pytest.approx(limit)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("kind", ["max", "min"])
def test_check_fails_on_a_value_that_is_not_finite(value, kind):
    assert not Check("x", value, 1.0, kind).passed


def test_check_at_its_limit_passes():
    assert Check("x", 0.02, 0.02, "max").passed
    assert Check("x", 4.0, 4.0, "min").passed


# Limits through size() with canned figures

def pushed(name, value):
    """A bench and inputs that put one check at value and keep the others passing."""
    figures = dict(CANNED)
    n1 = n_of(figures, "pmain")
    if name == "gate_drive_dmain":
        return Bench(drives={("dmain", "ss", 85.0): value}), {}
    if name == "sigma":
        n_wanted = sigma_f0(Sizes(), 1.0, UT) / value
        return Bench({"pmain_gm": figures["pmain_id"] / (n_wanted * UT)}), {}
    if name == "conductance":
        g = size(runner=Bench(), refuse=False).g
        main = value * g - output(figures, "q")
        nfet = 0.5 * figures["pmain_gds"] * figures["cmain_gds"] / (figures["cmain_gm"] + figures["cmain_gmbs"])
        load = (main - nfet) * (figures["kmain_gm"] + figures["kmain_gmbs"]) / figures["kmain_gds"]
        return Bench({"load_gds_main": load}), {}
    if name == "copy_gain":
        return Bench(copy=1 + value), {}
    if name == "lag":
        cdd = value * figures["cmain_gm"] / (2 * W0) - figures["cmain_cgg"] - figures["pmain_cdg"]
        return Bench({"pmain_cdd": cdd}), {}
    if name == "op_window":
        # The Q pair's offset reaches the node through g3/g1, which the canned figures set
        q_gain = 0.5 * n1 / n_of(figures, "pq")
        pair = node_offset(Sizes(), n1, math.inf, UT, 0.5, q_gain)
        loads = node_offset(Sizes(), n1, n1, UT, 0.5, q_gain) ** 2 - pair ** 2
        n_load = n1 * math.sqrt(loads / ((value / sizing.OP_WINDOW_SIGMAS) ** 2 - pair ** 2))
        return Bench({"load_gm_main": figures["load_id_main"] / (n_load * UT)}), {}
    if name == "headroom":
        return Bench({"room_p_q": value * UT}), {}
    if name == "area":
        return Bench(), {"floorplan": floorplan_of(value)}
    raise AssertionError(name)


def test_canned_figures_cover_the_point_deck():
    assert POINT_NAMES == set(CANNED) | {"tail_i"}


def test_canned_figures_pass():
    result = size(runner=Bench())
    assert not result.failed
    assert len(result.checks) == 14


@pytest.mark.parametrize("name, limit, kind", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_size_refuses_just_past_the_limit(name, limit, kind):
    value = beyond(limit, kind, 1)
    bench, inputs = pushed(name, value)
    result = refused(bench, name, **inputs)
    assert check_named(result, name).value == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("name, limit, kind", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_size_accepts_just_inside_the_limit(name, limit, kind):
    value = beyond(limit, kind, -1)
    bench, inputs = pushed(name, value)
    result = size(runner=bench, **inputs)
    assert not result.failed
    assert check_named(result, name).value == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("copy, passed", [(0.979, False), (0.981, True), (1.019, True), (1.021, False)])
def test_copy_gain_error_on_both_sides(copy, passed):
    result = size(runner=Bench(copy=copy), refuse=False)
    assert check_named(result, "copy_gain").passed is passed


def test_refusal_message_holds_the_check_line():
    bench, inputs = pushed("lag", beyond(0.02, "max", 1))
    with pytest.raises(SizingRefused, match="excess phase"):
        size(runner=bench, **inputs)


# Area and supply estimates

def test_area_estimate_comes_from_the_floorplan():
    calls = []

    def floorplan(sizes, c, servo_c, pdk_root=None, pdk=None):
        calls.append((sizes, c, servo_c))
        return Area(41000.0, 41000.0, (200.0, 205.0), 23000.0, (150.0, 153.0))

    small = replace(Sizes(), pair=Device("nfet_01v8_lvt", 12, 2))
    result = size(runner=Bench(), c="6p", sizes=small, floorplan=floorplan, refuse=False)
    assert calls == [(small, 6e-12, sizing.SERVO_CAPACITOR)]
    assert check_named(result, "area").value == 41000.0
    assert "MIM array over them 23000 um2" in sizing.report(result)


def test_supply_estimate_counts_every_branch():
    result = size(runner=Bench())
    parts = sizing.biquad_supply(result.ibias, result.tail3, result.qbias, result.iref)
    assert result.supply_parts == pytest.approx(parts)
    assert result.supply == pytest.approx(sum(parts.values()))
    assert parts["cascode_bias"] == pytest.approx(4 * result.ibias + result.tail3)

    # Both diodes at ibias, tails of 2 and 2 and a sink of 1 of 29 units, the output tail of 22 and its
    # sink of 11 against 10 units, and the clamp's own units of 29
    clamp = importlib.import_module("bhiquad.circuits.clamp")
    servo = sum(parts[name] for name in sizing.SERVO_BRANCHES)
    assert servo == pytest.approx((2 + 3.3 + (5 + clamp.BIAS_UNITS) / 29) * result.ibias)
    assert "cascode bias" in sizing.report(result) and "servo output tail" in sizing.report(result)


def test_servo_figures_are_the_drawn_servos():
    drawn = importlib.import_module("bhiquad.circuits.servo")
    found = {name: getattr(sizing, name) for name in sizing.SERVO_FIGURES}
    print("servo figures: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    assert found == {"SERVO_INTEGRAL": drawn.INTEGRAL_SHARE, "SERVO_PROPORTIONAL": drawn.PROPORTIONAL_SHARE,
                     "SERVO_OUTPUT": drawn.OUTPUT_SHARE, "SERVO_LIMIT": drawn.LIMIT_SHARE,
                     "SERVO_CAPACITOR": drawn.CAPACITANCE}
    assert sizing.SERVO_BRANCHES == {f"servo_{name.replace(' ', '_')}": share
                                     for name, share in drawn.supply_shares(clamp=True).items()}


def test_servo_point_of_the_drawn_units():
    # tails of 2, 1 and 22 units against diodes of 29 and 10, on 600 pF of MOS capacitance
    assert sizing.SERVO_INTEGRAL == pytest.approx(2 / 29)
    assert sizing.SERVO_PROPORTIONAL == pytest.approx(1 / 29)
    assert sizing.SERVO_OUTPUT == sizing.SERVO_LIMIT == pytest.approx(1.1)
    assert sizing.SERVO_CAPACITOR == pytest.approx(600e-12)


def test_sizing_follows_the_servo_module(monkeypatch):
    drawn = importlib.import_module("bhiquad.circuits.servo")
    monkeypatch.setattr(drawn, "OUTPUT_SHARE", 2 * drawn.OUTPUT_SHARE)
    monkeypatch.setattr(drawn, "CAPACITANCE", 300e-12)
    result = size(runner=Bench(), floorplan=lambda sizes, c, servo_c, *kit: Area(servo_c * 1e14, 0.0, (0.0, 0.0),
                                                                                 0.0, (0.0, 0.0)), refuse=False)
    assert result.servo["output_s"] == pytest.approx(2.2 * result.g)
    assert result.servo["capacitor_f"] == pytest.approx(300e-12)
    assert result.area == pytest.approx(30000.0)
    assert sizing.SERVO_OUTPUT == pytest.approx(2.2)


def test_sizing_fails_without_a_servo_figure(monkeypatch):
    drawn = importlib.import_module("bhiquad.circuits.servo")
    monkeypatch.delattr(drawn, "LIMIT_SHARE")
    with pytest.raises(AttributeError, match="LIMIT_SHARE"):
        size(runner=Bench(), floorplan=lambda *args: Area(1.0, 1.0, (0.0, 0.0), 0.0, (0.0, 0.0)), refuse=False)
    with pytest.raises(AttributeError, match="SERVO_GAIN"):
        sizing.SERVO_GAIN


# Worst gate drive over corners and temperatures

WORST = [
    ("least-first", "dmain", {("dmain", "tt", -20.0): 4.5, ("dmain", "fs", 85.0): 4.6}, 4.5, "tt, -20 C"),
    ("least-last", "dmain", {("dmain", "tt", -20.0): 4.6, ("dmain", "fs", 85.0): 4.5}, 4.5, "fs, 85 C"),
    ("other-corner", "dmain", {("dmain", "ss", 27.0): 4.7, ("dmain", "ff", 27.0): 4.5}, 4.5, "ff, 27 C"),
    ("pfet-load", "dload", {("dload", "sf", -20.0): 4.4, ("dload", "sf", 85.0): 4.8}, 4.4, "sf, -20 C"),
    ("q-load", "dqload", {("dqload", "ss", 85.0): 5.0, ("dqload", "fs", 27.0): 4.9}, 4.9, "fs, 27 C"),
    ("reference", "dref", {("dref", "ff", 85.0): 4.2, ("dref", "tt", 27.0): 4.3}, 4.2, "ff, 85 C"),
    ("q-bias", "dq", {("dq", "tt", 85.0): 4.3, ("dq", "ss", -20.0): 4.2}, 4.2, "ss, -20 C"),
]


@pytest.mark.parametrize("diode, drives, least, where", [case[1:] for case in WORST], ids=[case[0] for case in WORST])
def test_gate_drive_takes_the_least(diode, drives, least, where):
    result = size(runner=Bench(drives=drives))
    drive, found = result.gate_drive[diode]
    assert drive == pytest.approx(least, rel=1e-9)
    assert found == where
    assert where in check_named(result, f"gate_drive_{diode}").line()
    others = [value for name, (value, _) in result.gate_drive.items() if name != diode]
    assert others == pytest.approx([DRIVE] * (len(result.gate_drive) - 1))


@pytest.mark.parametrize("order", ["failing-first", "failing-last"])
def test_gate_drive_refusal_names_the_worst(order):
    drives = {("dqload", "tt", -20.0): 3.9, ("dqload", "fs", 85.0): 3.95}
    if order == "failing-last":
        drives = {("dqload", "tt", -20.0): 3.95, ("dqload", "fs", 85.0): 3.9}
    result = refused(Bench(drives=drives), "gate_drive_dqload")
    assert result.gate_drive["dqload"][1] == ("tt, -20 C" if order == "failing-first" else "fs, 85 C")


# Largest node conductance

@pytest.mark.parametrize("main, q", [(1e-10, 3e-10), (3e-10, 1e-10)], ids=["q-larger", "main-larger"])
def test_conductance_takes_the_largest_node(main, q):
    figures = {"load_gds_main": main * CANNED["kmain_gm"] / CANNED["kmain_gds"],
               "load_gds_q": q * CANNED["kq_gm"] / CANNED["kq_gds"]}
    result = size(runner=Bench(figures), refuse=False)
    values = result.conductance
    assert len(set(values.values())) > 1
    assert check_named(result, "conductance").value == pytest.approx(max(values.values()) / result.g)
    both = {**CANNED, **figures}
    assert values["node1"] == pytest.approx(output(both, "main") + output(both, "q"))


# Which node is largest depends on the outputs it takes; move them to put the largest in each place
LARGEST_AT = {
    "node1": {"node1": [("ota2", -1), ("ota3", +1)], "node2": [("ota1", +1)], "node3": [("ota3", -1)]},
    "node2": {"node1": [("ota3", +1)], "node2": [("ota1", +1), ("ota2", +1)], "node3": [("ota3", -1)]},
    "node3": {"node1": [("ota3", +1)], "node2": [("ota1", +1)], "node3": [("ota2", +1), ("ota3", -1)]},
}


@pytest.mark.parametrize("largest", LARGEST_AT)
def test_conductance_largest_in_each_place(largest, monkeypatch):
    monkeypatch.setattr(sizing, "NODE_OUTPUTS", LARGEST_AT[largest])
    result = size(runner=Bench(), refuse=False)
    values = result.conductance
    assert max(values, key=values.get) == largest
    assert sorted(values.values())[1] < values[largest]
    assert check_named(result, "conductance").value == pytest.approx(values[largest] / result.g)


def test_conductance_check_names_its_node(monkeypatch):
    monkeypatch.setattr(sizing, "NODE_OUTPUTS", LARGEST_AT["node2"])
    result = size(runner=Bench(), refuse=False)
    assert "node2" in check_named(result, "conductance").where


# Least cascode room

ROOMS = ["room_n_main", "room_p_main", "room_n_q", "room_p_q", "room_tail", "room_tail_cascode"]


@pytest.mark.parametrize("tightest", ROOMS)
def test_headroom_takes_the_least_room(tightest):
    changes = {name: 0.30 + 0.02 * index for index, name in enumerate(ROOMS)}
    changes[tightest] = 0.12
    result = size(runner=Bench(changes), refuse=False)
    room, name = result.headroom
    assert name == tightest
    assert room == pytest.approx(0.12 / UT, rel=1e-9)
    assert tightest in check_named(result, "headroom").where


@pytest.mark.parametrize("order", ["failing-first", "failing-last"])
def test_headroom_refusal_names_the_least(order):
    low, high = (3.9 * UT, 3.95 * UT) if order == "failing-first" else (3.95 * UT, 3.9 * UT)
    result = refused(Bench({"room_n_main": low, "room_p_q": high}), "headroom")
    assert result.headroom[1] == ("room_n_main" if order == "failing-first" else "room_p_q")
    assert result.headroom[0] == pytest.approx(3.9, rel=1e-9)


# Missing and garbled ngspice output

def test_parse_figures_reads_names_and_values():
    text = "Circuit: * x\nNo. of Data Rows : 1\na = 1.5e-09\nb = -2\n"
    assert parse_figures(text, ["a", "b"]) == {"a": 1.5e-9, "b": -2.0}


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "no figure for b"),
    ("a = 1\nb = \n", "no figure for b"),
    ("a = 1\nb = nan\n", "not finite"),
    ("a = 1\nb = inf\n", "not finite"),
    ("a = 1\nb = 1.2.3\n", "unreadable"),
], ids=["missing", "empty", "nan", "inf", "garbled"])
def test_parse_figures_fails(text, message):
    with pytest.raises(SizingError, match=message):
        parse_figures(text, ["a", "b"])


def test_run_ngspice_reads_a_figure():
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet x = v(b)\necho \"x = $&x\"\n.endc\n.end\n"
    assert run_ngspice(deck, ["x"]) == {"x": pytest.approx(0.5)}


def test_run_ngspice_fails_on_an_unknown_model():
    deck = "* unknown model\nV1 d 0 1\nM1 d d 0 0 nokit_nfet w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SizingError, match="exited"):
        run_ngspice(deck, ["x"])


def test_run_ngspice_fails_on_a_missing_vector():
    deck = "* missing vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"x = $&nosuch\"\n.endc\n.end\n"
    with pytest.raises(SizingError, match="no such variable"):
        run_ngspice(deck, ["x"])


def test_run_ngspice_fails_on_a_figure_not_printed():
    deck = "* no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"y = 1\"\n.endc\n.end\n"
    with pytest.raises(SizingError, match="no figure for x"):
        run_ngspice(deck, ["x"])


def test_run_ngspice_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="PATH"):
        run_ngspice("* empty\n.end\n", ["x"])


def test_run_ngspice_fails_on_a_time_out(tmp_path, monkeypatch):
    # Replace the process itself with sleep, so no child holds the pipes past the time-out
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexec /bin/sleep 30\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="within 1 s"):
        run_ngspice("* slow\n.end\n", ["x"], timeout=1)


@pytest.mark.parametrize("failing", ["point", "diode"])
def test_size_passes_a_failed_run_on(failing):
    bench = Bench()

    def runner(deck, needed):
        if (set(needed) == POINT_NAMES) == (failing == "point"):
            raise SizingError("ngspice exited with 1")
        return bench(deck, needed)

    with pytest.raises(SizingError, match="exited with 1"):
        size(runner=runner)


def test_size_fails_cleanly_on_a_zero_figure():
    with pytest.raises(SizingError):
        size(runner=Bench({"cmain_gm": 0.0}))


# Linear model

def companion(coefficients):
    """A matrix whose characteristic polynomial is the given monic one."""
    degree = len(coefficients) - 1
    matrix = [[0.0] * degree for _ in range(degree)]
    for k in range(degree - 1):
        matrix[k][k + 1] = 1.0
    matrix[-1] = [-value for value in reversed(coefficients[1:])]
    return matrix


def multiply(first, second):
    product = [0.0] * (len(first) + len(second) - 1)
    for i, a in enumerate(first):
        for j, b in enumerate(second):
            product[i + j] += a * b
    return product


# s^2 + s/8 + 1 with a real pole 1000 times further out
Q8 = multiply([1.0, 1 / 8, 1.0], [1.0, 1000.0])
Q8_PAIR = complex(-1 / 16, math.sqrt(1 - 1 / 256))


def test_characteristic_of_known_matrices():
    assert characteristic([[2.0, 0.0], [0.0, 3.0]]) == pytest.approx([1, -5, 6])
    assert characteristic(companion([1.0, 6.0, 11.0, 6.0])) == pytest.approx([1, 6, 11, 6])
    assert characteristic(companion(Q8)) == pytest.approx(Q8)


def test_roots_of_known_polynomials():
    assert sorted(root.real for root in roots([1.0, 6.0, 11.0, 6.0])) == pytest.approx([-3, -2, -1])
    found = sorted(roots(Q8), key=lambda root: (root.real, root.imag))
    expected = [complex(-1000, 0), Q8_PAIR.conjugate(), Q8_PAIR]
    assert all(abs(a - b) < 1e-9 * max(1, abs(b)) for a, b in zip(found, expected))
    pair = found[2]
    assert abs(pair) / (-2 * pair.real) == pytest.approx(8, rel=1e-9)


def test_dominant_pair_picks_the_pair_over_the_fast_pole():
    f0, quality, largest = dominant_pair(companion(Q8), 1.0)
    assert f0 == pytest.approx(1 / (2 * math.pi), rel=1e-9)
    assert quality == pytest.approx(8, rel=1e-9)
    assert largest == pytest.approx(-1 / 16, rel=1e-9)


@pytest.mark.parametrize("quality", [0.7, 2.0, 8.0])
def test_dominant_pair_of_the_ideal_biquad(quality):
    f0, found, _ = dominant_pair(state_matrix(G, G, G / quality, C), W0)
    assert f0 == pytest.approx(G / (2 * math.pi * C), rel=1e-3)
    assert found == pytest.approx(quality, rel=1e-3)


# Two complex pairs: w = 1 at Q of 8 and w = 3 at Q of 2
TWO_PAIRS = multiply([1.0, 1 / 8, 1.0], [1.0, 3 / 2, 9.0])


@pytest.mark.parametrize("w0, quality", [(1.0, 8.0), (3.0, 2.0)], ids=["lower-pair", "upper-pair"])
def test_dominant_pair_takes_the_pair_nearest_w0(w0, quality):
    f0, found, largest = dominant_pair(companion(TWO_PAIRS), w0)
    assert f0 == pytest.approx(w0 / (2 * math.pi), rel=1e-9)
    assert found == pytest.approx(quality, rel=1e-9)
    assert largest == pytest.approx(-1 / 16, rel=1e-9)


def test_dominant_pair_fails_without_a_complex_pair():
    with pytest.raises(SizingError, match="no complex pole pair"):
        dominant_pair(state_matrix(G, G, 3 * G, C), W0)


def test_positive_feedback_gives_a_pole_in_the_right_half():
    g3 = G / 2
    _, _, largest = dominant_pair(state_matrix(G, G, g3, C, conductance=(0.0, 0.0, -1.5 * g3)), W0)
    assert largest > 0


def test_servo_moves_every_pole_into_the_left_half():
    servo = (G / 12500, G / 125, G / 10, 5e-12)
    _, quality, largest = dominant_pair(state_matrix(G, G, G / 2, C, servo=servo), W0)
    assert largest < 0
    assert quality == pytest.approx(2, rel=0.02)


# Mismatch hand checks

def test_sigma_f0_against_pelgrom():
    avt = 5.456e-3
    diode = avt / math.sqrt(8 * 16) / (1.3 * UT)
    tail = avt / math.sqrt(16 * 16) / (1.3 * UT)
    assert sigma_f0(Sizes(), 1.3, UT) == pytest.approx(math.sqrt(diode ** 2 + 0.5 * tail ** 2), rel=1e-9)


def test_node_offset_holds_the_tail_copy():
    small = replace(Sizes(), tail=Device("nfet_01v8_lvt", 1, 1), diode=Device("nfet_01v8_lvt", 1, 1))
    assert node_offset(small, 1.3, 1.5, UT) > node_offset(Sizes(), 1.3, 1.5, UT)


# Gate-drive currents

def test_q_load_diode_at_the_f0_sweeps_lowest():
    # At 5 kHz the f0 sweep's low end takes the Q tail lower than the Q sweep does
    bench = Bench()
    result = size(runner=bench)
    cold = thermal_voltage(TEMPERATURES[0]) / UT
    f0_sweep = result.ibias * cold * (sizing.F0_RANGE[0] / F0) * result.qbias / result.iref
    q_sweep = result.ibias * cold * N_RATIO / sizing.Q_RANGE[1]
    assert f0_sweep < q_sweep
    assert bench.currents["tt"]["dqload"] == pytest.approx(f0_sweep, rel=1e-6)


def test_q_load_diode_at_the_q_sweeps_lowest():
    # At 2 kHz the f0 sweep moves the bias less than the Q sweep moves the Q tail
    bench = Bench()
    result = size(f0="2k", runner=bench)
    cold = thermal_voltage(TEMPERATURES[0]) / UT
    f0_sweep = result.ibias * cold * (sizing.F0_RANGE[0] / 2e3) * result.qbias / result.iref
    q_sweep = result.ibias * cold * N_RATIO / sizing.Q_RANGE[1]
    assert q_sweep < f0_sweep
    assert bench.currents["tt"]["dqload"] == pytest.approx(q_sweep, rel=1e-6)


def test_q_bias_diode_at_a_small_q_bias():
    # Q of 12 lies past the Q sweep's top of 8, so the Q bias itself is the lowest
    bench = Bench()
    qbias = qbias_for(12.0)
    result = size(qbias=qbias, runner=bench, refuse=False)
    assert result.q_ideal == pytest.approx(12.0, rel=1e-9)
    assert bench.currents["tt"]["dq"] == pytest.approx(qbias, rel=1e-6)


def test_q_bias_diode_at_the_q_sweeps_top():
    # Q of 2 leaves the Q sweep's top of 8 to a Q bias four times lower
    bench = Bench()
    size(runner=bench)
    lowest = IREF * N_RATIO / sizing.Q_RANGE[1]
    assert lowest < 20e-9
    assert bench.currents["tt"]["dq"] == pytest.approx(lowest, rel=1e-6)


Q_ENDS = [(0.5, 1 + PAST, True), (0.5, 1 - PAST, False), (16.0, 1 - PAST, True), (16.0, 1 + PAST, False)]


@pytest.mark.parametrize("end, scale, inside", Q_ENDS,
                         ids=["low-inside", "low-past", "high-inside", "high-past"])
def test_q_range_ends(end, scale, inside):
    quality = end * scale
    if inside:
        result = size(qbias=qbias_for(quality), runner=Bench(), refuse=False)
        assert result.q_ideal == pytest.approx(quality, rel=1e-9)
        return
    with pytest.raises(BadInput) as caught:
        size(qbias=qbias_for(quality), runner=Bench(), refuse=False)
    assert caught.value.argument == "--qbias"
    assert f"{quality:.4g}" in str(caught.value)


def test_diode_deck_names_every_diode_at_every_temperature():
    diodes = [("dmain", Sizes().diode, 1e-9), ("dload", Sizes().load_diode, 1e-9)]
    _, names = diode_deck(Sizes(), diodes, "")
    assert sorted(names) == sorted(f"{name}_t{k}" for name, _, _ in diodes for k in range(len(TEMPERATURES)))


# Inputs

@pytest.mark.parametrize("text, unit, prefixed, value", [
    ("5k", "Hz", False, 5e3),
    ("5000", "Hz", False, 5e3),
    ("20n", "A", True, 20e-9),
    ("20nA", "A", True, 20e-9),
    ("2e-8", "A", True, 2e-8),
    ("5pF", "F", True, 5e-12),
    ("5p", "F", True, 5e-12),
])
def test_quantity_accepted(text, unit, prefixed, value):
    assert parse_quantity(text, "--x", unit, prefixed) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, unit, prefixed", [
    ("20", "A", True),
    ("0", "A", True),
    ("0", "Hz", False),
    ("0n", "A", True),
    ("-1", "Hz", False),
    ("-20n", "A", True),
    ("abc", "Hz", False),
    ("", "A", True),
    ("20nF", "A", True),
])
def test_quantity_refused(text, unit, prefixed):
    with pytest.raises(BadInput) as caught:
        parse_quantity(text, "--x", unit, prefixed)
    assert caught.value.argument == "--x"
    assert str(caught.value).startswith("--x: ")


DEMO = {"f0": "5k", "c": "5p", "qbias": "20n", "iref": "40n"}
RANGES = [
    ("f0", "1k", True), ("f0", "1.001k", True), ("f0", "0.999k", False),
    ("f0", "10k", True), ("f0", "9.999k", True), ("f0", "10.001k", False),
    ("c", "0.5p", True), ("c", "0.499p", False), ("c", "50p", True), ("c", "50.01p", False),
    ("qbias", "0.5n", True), ("qbias", "0.501n", True), ("qbias", "0.499n", False),
    ("qbias", "1u", True), ("qbias", "0.999u", True), ("qbias", "1.001u", False),
    ("iref", "0.5n", True), ("iref", "0.499n", False), ("iref", "1u", True), ("iref", "1.001u", False),
]


@pytest.mark.parametrize("name, text, inside", RANGES, ids=[f"{name}-{text}" for name, text, _ in RANGES])
def test_input_range(name, text, inside):
    inputs = dict(DEMO, **{name: text})
    if inside:
        check_design_inputs(**inputs)
    else:
        with pytest.raises(BadInput) as caught:
            check_design_inputs(**inputs)
        assert caught.value.argument == f"--{name}"


def test_bias_range_end_written_in_nano():
    check_design_inputs(**dict(DEMO, iref="1000n"))


# Command line

@pytest.mark.xfail(strict=True, reason=AREA_MISS)
def test_dry_run_of_the_demo():
    run = run_cli(EXACT_ARGS)
    assert run.returncode == 0, run.stderr
    quality = float(re.search(r"Q with losses = (\S+),", run.stdout).group(1))
    assert 1.8 <= quality <= 2.2
    lines = run.stdout.split("checks:\n")[1].splitlines()
    assert len(lines) == 14
    assert all(line.endswith(": pass") for line in lines)


@pytest.mark.xfail(strict=True, reason=AREA_MISS)
def test_dry_run_writes_nothing(tmp_path):
    run = run_cli(EXACT_ARGS, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert list(tmp_path.iterdir()) == []


def test_refused_dry_run_writes_nothing(tmp_path):
    run = run_cli([*EXACT_ARGS[:4], "--c", "20p", *EXACT_ARGS[6:]], cwd=tmp_path)
    assert run.returncode == 2
    assert list(tmp_path.iterdir()) == []


def test_refused_dry_run_prints_its_figures_first():
    run = run_cli([*EXACT_ARGS[:4], "--c", "20p", *EXACT_ARGS[6:]])
    assert run.returncode == 2
    checks = run.stdout.split("checks:\n")[1].splitlines()
    assert any(line.startswith("  area: ") and line.endswith(": FAIL") for line in checks)
    assert "area estimate = " in run.stdout


def test_refused_sizing_exits_2():
    run = run_cli([*EXACT_ARGS[:4], "--c", "20p", *EXACT_ARGS[6:]])
    assert run.returncode == 2
    assert run.stderr.startswith("bhiquad: error: area: ")
    assert "Traceback" not in run.stderr


def test_missing_ngspice_exits_2(tmp_path):
    run = run_cli(EXACT_ARGS, env=cli_env(PATH=str(tmp_path)), cwd=tmp_path)
    assert run.returncode == 2
    assert run.stderr.startswith("bhiquad: error: sizing: ")
    assert "ngspice" in run.stderr
    assert "Traceback" not in run.stderr
    assert list(tmp_path.iterdir()) == []


def replaced(option, value):
    words = list(EXACT_ARGS)
    words[words.index(option) + 1] = value
    return words


CLI_ERRORS = [
    ("no-dry-run", [word for word in EXACT_ARGS if word != "--dry-run"], "--dry-run"),
    ("inputs-2", replaced("--inputs", "2"), "--inputs"),
    ("f0-garbled", replaced("--f0", "abc"), "--f0"),
    ("f0-low", replaced("--f0", "999"), "--f0"),
    ("f0-high", replaced("--f0", "10.001k"), "--f0"),
    ("c-no-prefix", replaced("--c", "5"), "--c"),
    ("c-zero", replaced("--c", "0p"), "--c"),
    ("qbias-no-prefix", replaced("--qbias", "20"), "--qbias"),
    ("qbias-negative", replaced("--qbias", "-1"), "--qbias"),
    ("qbias-empty", replaced("--qbias", ""), "--qbias"),
    ("qbias-high", replaced("--qbias", "2u"), "--qbias"),
]


@pytest.mark.parametrize("words, named", [case[1:] for case in CLI_ERRORS], ids=[case[0] for case in CLI_ERRORS])
def test_command_refused(words, named, tmp_path):
    run = run_cli(words, cwd=tmp_path)
    assert run.returncode == 2
    assert run.stderr.startswith(f"bhiquad: error: {named}: ")
    assert "Traceback" not in run.stderr
    assert run.stdout == ""
    assert list(tmp_path.iterdir()) == []


# The real sizing at the demo point

def test_real_sizing_at_the_demo_point():
    print("sizing the demo point with ngspice")
    result = sizing.size(refuse=False)
    assert 9e-9 <= result.ibias <= 12e-9
    assert 1.1 <= result.n1 <= 1.5
    assert 1.8 <= result.q <= 2.2
    assert result.sigma_f0 < 0.03
    assert len(result.checks) == 14
    assert [check.name for check in result.failed if check.name != "area"] == []


@pytest.mark.xfail(strict=True, reason=AREA_MISS)
def test_real_sizing_area_at_the_demo_point():
    print("sizing the demo point with ngspice and the floorplan's tiles")
    result = sizing.size(refuse=False)
    assert check_named(result, "area").passed
