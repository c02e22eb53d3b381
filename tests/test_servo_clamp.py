# Servo capacitor clamp

import math
import re
from pathlib import Path

import pytest

from bhiquad import spice
from bhiquad.circuits import clamp
from bhiquad.errors import BadInput
from bhiquad.pdk.sky130 import model_header

from conftest import load_bench, printed

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "servo"
PORTS = {"vdd", "vss", "vcm", "vs", "ib", "vct"}

# Figures of the clamp deck at tt, 27 C (doc/servo.md, Clamp), and how far a rerun may stray
TT_27 = {"low": {"upper_mv": 93.0, "lower_mv": 92.0, "leak_pa": 0.0327},
         "high": {"upper_mv": 124.5, "lower_mv": 123.0, "leak_pa": 0.0328}}
EDGE_TOLERANCE_MV = 2.0
LEAK_TOLERANCE = 0.2


decks = load_bench(BENCHES, "make_decks")
runner = load_bench(BENCHES, "run_servo")


def job(corner, temp):
    return runner.Job("clamp", corner, temp)


@pytest.fixture(scope="module")
def room_run(tmp_path_factory):
    print("running the clamp deck at tt, 27 C")
    folder = tmp_path_factory.mktemp("clamp_tt_27")
    return runner.read("clamp", runner.run_job(job("tt", 27.0), folder))


# The netlist

def test_nodes_are_ports_or_own():
    print("every node of clamp_lines('edge') is a port or starts with the prefix")
    for line in clamp.clamp_lines("edge"):
        words = line.split()
        assert words[0].startswith("Xedge_"), line
        for node in words[1:5]:
            assert node in PORTS or node.startswith("edge_"), line


def test_bias_units_match_the_lines():
    print("units on ib against BIAS_UNITS")
    gates = [line.split()[2] for line in clamp.clamp_lines()]
    assert gates.count("ib") == clamp.BIAS_UNITS == 12
    assert gates.count("vct") == clamp.BIAS_UNITS


def test_no_m_factor():
    assert not any(re.search(r"\bm=", line) for line in clamp.clamp_lines())


@pytest.mark.parametrize("prefix", ["9clamp", "clamp edge", "", "clamp-1", None])
def test_garbled_prefix_refused(prefix):
    print(f"prefix {prefix!r}")
    with pytest.raises(BadInput):
        clamp.clamp_lines(prefix)


def test_floors_hold_at_the_low_end():
    print("each part's share of 1.7 nA against its floor")
    for part, (floor, share) in clamp.FLOORS.items():
        assert share * 1.7e-9 > floor, part
    least = max(floor / share for floor, share in clamp.FLOORS.values())
    print(f"lowest ibias the floors allow: {least * 1e9:.3g} nA")
    assert 1.1e-9 < least < 1.3e-9


def test_lines_run_as_a_netlist(tmp_path):
    print("ngspice op of the clamp on its bias at tt, 27 C, vs at VCM")
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    lines = ["* Clamp operating point", model_header("tt"), ".temp 27", "",
             "Vdd vdd 0 1.2", "Vss vss 0 0", "Vcm vcm 0 0.7", "Vs vcm vs 0", "Ib vdd ib 1.7n",
             f"Vts ts 0 {4.5 * ut:.6g}", f"Ict vdd vct {1.7e-9 / 29:.6g}",
             "Xct vct vct ts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20", *decks.bias_lines(29), *clamp.clamp_lines(),
             ".control", "set num_threads=1", "op", "let draw_pa = 1e12 * i(Vs)",
             "let switch_v = v(clamp_upper_switch)", 'echo "draw_pa = $&draw_pa"', 'echo "switch_v = $&switch_v"',
             ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    figures = spice.figures(spice.run_text(text, tmp_path, "clamp_op"), ["draw_pa", "switch_v"])
    print(figures)
    assert abs(figures["draw_pa"]) < 5
    assert figures["switch_v"] < 0.1


# One run against the table

@pytest.mark.parametrize("level", ["low", "high"])
def test_edges_and_leak_at_tt_27(room_run, level):
    expected = TT_27[level]
    found = {key: room_run[f"clamp_{level}_{key}"] for key in expected}
    print(f"{level}: {found} against {expected}")
    for key in ("upper_mv", "lower_mv"):
        assert abs(found[key] - expected[key]) <= EDGE_TOLERANCE_MV, key
    assert found["leak_pa"] == pytest.approx(expected["leak_pa"], rel=LEAK_TOLERANCE)


def test_hand_figure_of_the_edges(room_run):
    print("edges at 1.7 nA against n Ut ln(chain)")
    hand = runner.clamp_hand({job("tt", 27.0): room_run})
    for side, figures in hand.items():
        print(side, figures)
        assert 0.9 < figures["ratio"] < 1.1


# Reading and picking

def complete(value=1.0):
    return {name: value for name in runner.expected("clamp")}


def synthetic():
    results = {}
    for item in runner.jobs():
        if item.deck.startswith("mismatch_"):
            name = item.deck.removeprefix("mismatch_")
            results[item] = {name: [float(item.seed + k) for k in range(decks.MISMATCH_SAMPLES)]}
        else:
            results[item] = {name: 1.0 for name in runner.expected(item.deck)}
    return results


@pytest.mark.parametrize("name", ["clamp_low_upper_mv", "clamp_high_lower_sink_room_ut", "clamp_wide_leak_pa"])
def test_missing_figure_fails(name):
    print(f"dropping {name}")
    values = complete()
    del values[name]
    with pytest.raises(runner.CharacterisationError, match=name):
        runner.read("clamp", printed(values))


def test_garbled_figure_fails():
    values = complete()
    values["clamp_low_leak_pa"] = "0.0.3"
    with pytest.raises(runner.CharacterisationError, match="clamp_low_leak_pa"):
        runner.read("clamp", printed(values))


@pytest.mark.parametrize("order", [(80.0, 120.0), (120.0, 80.0)])
def test_edges_take_the_least_and_greatest(order):
    print(f"upper edge {order[0]} mV at ss -20 C and {order[1]} mV at fs 85 C")
    results = synthetic()
    for item in results:
        if item.deck == "clamp":
            results[item]["clamp_low_upper_mv"] = 100.0
    results[job("ss", -20.0)]["clamp_low_upper_mv"] = order[0]
    results[job("fs", 85.0)]["clamp_low_upper_mv"] = order[1]
    row = runner.summarise(results)["clamp"]["rows"][0]
    low, high = ("ss -20C", "fs 85C") if order[0] < order[1] else ("fs 85C", "ss -20C")
    assert row["upper_low"] == (min(order), low)
    assert row["upper_high"] == (max(order), high)


@pytest.mark.parametrize("order", [(-3.0, 2.0), (2.0, -3.0)])
def test_leak_takes_the_greatest_magnitude_with_its_sign(order):
    print(f"leak {order[0]} pA at sf 85 C and {order[1]} pA at ff 85 C")
    results = synthetic()
    results[job("sf", 85.0)]["clamp_high_above_pa"] = order[0]
    results[job("ff", 85.0)]["clamp_high_above_pa"] = order[1]
    row = runner.summarise(results)["clamp"]["rows"][1]
    assert row["above"] == (3.0, "sf 85C" if order[0] == -3.0 else "ff 85C", -3.0)


@pytest.mark.parametrize("order", [(0.9, 1.2), (1.2, 0.9)])
def test_floor_takes_the_least_device(order):
    print(f"lower copy at {order[0]} and upper sink at {order[1]} of their floors")
    results = synthetic()
    floor = runner.floors(runner.leakage_summary(results))
    for item in results:
        if item.deck == "clamp":
            for side in decks.CLAMP_SIDES:
                for device, _, size in decks.CLAMP_DEVICES:
                    results[item][f"clamp_low_{side}_{device}_pa"] = 1e12 * 5 * floor[size]
    figures = results[job("tt", 85.0)]
    figures["clamp_low_lower_copy_pa"] = 1e12 * order[0] * floor["p_w042_l320"]
    figures["clamp_low_upper_sink_pa"] = 1e12 * order[1] * floor["n_w1_l16"]
    row = runner.summarise(results)["clamp"]["rows"][0]
    assert row["floor_room"][0] == pytest.approx(min(order))
    assert row["floor_room"][1].endswith("lower copy" if order[0] < order[1] else "upper sink")


def test_unreached_edge_is_named():
    print("an upper edge of 10.4 V, as the deck prints one it never reached")
    results = synthetic()
    results[job("sf", -20.0)]["clamp_high_upper_mv"] = 10400.0
    summary = runner.summarise(results)
    assert summary["clamp"]["rows"][1]["upper_high"] == (10400.0, "sf -20C")
    assert "none within 400 mV (sf -20C)" in runner.tables(summary)


def test_hand_figure_by_hand():
    print("n of 1.3 at 27 C against ln(16) and ln(14)")
    figures = complete()
    figures.update(clamp_low_upper_n=1.3, clamp_low_lower_n=1.3, clamp_low_upper_mv=90.0)
    hand = runner.clamp_hand({job("tt", 27.0): figures})
    ut = runner.thermal_voltage(27.0)
    assert hand["upper"]["hand_mv"] == pytest.approx(1e3 * 1.3 * ut * math.log(16))
    assert hand["lower"]["hand_mv"] == pytest.approx(1e3 * 1.3 * ut * math.log(14))
    assert hand["upper"]["ratio"] == pytest.approx(90.0 / hand["upper"]["hand_mv"])


def test_hand_figure_without_n_fails():
    figures = complete()
    figures["clamp_low_lower_n"] = 0.0
    with pytest.raises(runner.CharacterisationError, match="lower"):
        runner.clamp_hand({job("tt", 27.0): figures})


def test_hand_figure_without_the_run_fails():
    with pytest.raises(runner.CharacterisationError, match="clamp"):
        runner.clamp_hand({job("ss", 27.0): complete()})


# The listed miss

@pytest.mark.xfail(strict=True, reason="at 26 nA, sf, -20 C the upper pair's chain has under 1 Ut of room below "
                                       "its pfet mirror, so the upper edge moves out to about 260 mV")
def test_upper_edge_at_26_na_sf_cold(tmp_path):
    print("running the clamp deck at sf, -20 C")
    figures = runner.read("clamp", runner.run_job(job("sf", -20.0), tmp_path))
    print(f"upper edge at 26 nA: {figures['clamp_high_upper_mv']:.1f} mV")
    assert figures["clamp_high_upper_mv"] <= 150
