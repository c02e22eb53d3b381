# Servo block characterisation runner

import math
from pathlib import Path

import pytest

from conftest import load_bench, printed

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "servo"


decks = load_bench(BENCHES, "make_decks")
runner = load_bench(BENCHES, "run_servo")


def complete(deck, value=1.0):
    return {name: value for name in runner.expected(deck)}


def synthetic():
    """A result for every job, every figure 1 unless a case sets it."""
    results = {}
    for job in runner.jobs():
        if job.deck.startswith("mismatch_"):
            name = job.deck.removeprefix("mismatch_")
            results[job] = {name: [float(job.seed + k) for k in range(decks.MISMATCH_SAMPLES)]}
        else:
            results[job] = complete(job.deck)
    return results


def job(deck, corner, temp):
    return runner.Job(deck, corner, temp)


# Decks on disk

def test_committed_decks_match_their_writer():
    print("comparing each committed deck with make_decks.py")
    for name, writer in decks.DECKS.items():
        assert (BENCHES / name).read_text() == writer(), f"{name} differs from make_decks.py; rerun it"


# Reading a run

def test_reads_every_figure_of_a_deck():
    print("reading a complete clamp run")
    values = complete("clamp", 2.5)
    assert runner.read("clamp", printed(values)) == values


def test_missing_figure_fails():
    print("dropping one figure of the clamp run")
    values = complete("clamp")
    del values["clamp_wide_leak_pa"]
    with pytest.raises(runner.CharacterisationError, match="clamp_wide_leak_pa"):
        runner.read("clamp", printed(values))


def test_garbled_figure_fails():
    print("garbling one figure of the integral run")
    values = complete("integral")
    values["direct16_low_gi_ns"] = "1.5.3"
    with pytest.raises(runner.CharacterisationError, match="direct16_low_gi_ns"):
        runner.read("integral", printed(values))


def test_repeated_figure_fails():
    print("printing one figure twice")
    text = printed(complete("output")) + "plain_low_go_ns = 3\n"
    with pytest.raises(runner.CharacterisationError, match="plain_low_go_ns"):
        runner.read("output", text)


def test_not_finite_figure_fails():
    print("a figure of nan")
    values = complete("leakage")
    values["off_p_load_pa"] = "nan"
    with pytest.raises(runner.CharacterisationError):
        runner.read("leakage", printed(values))


def test_mismatch_offsets_read_in_order():
    print("reading five offsets of one candidate")
    text = "".join(f"direct8_offset_mv = {value}\n" for value in (1, -2, 3, -4, 5))
    assert runner.read("mismatch_direct8", text) == {"direct8": [1, -2, 3, -4, 5]}


def test_mismatch_short_or_garbled_fails():
    print("four offsets where five are due, then a garbled one")
    text = "".join(f"direct8_offset_mv = {value}\n" for value in (1, -2, 3, -4))
    with pytest.raises(runner.CharacterisationError, match="expected 5"):
        runner.read("mismatch_direct8", text)
    with pytest.raises(runner.CharacterisationError):
        runner.read("mismatch_direct8", text + "direct8_offset_mv = x\n")


def test_unknown_deck_fails():
    print("a deck the runner does not know")
    with pytest.raises(runner.CharacterisationError):
        runner.read("mismatch_other", "other_offset_mv = 1\n")
    with pytest.raises(runner.CharacterisationError):
        runner.expected("servo")


# Worst picks

def test_least_and_greatest_in_both_orders():
    print("picking from unequal values given in both orders")
    items = [(2.0, "first"), (1.0, "second")]
    assert runner.least(items) == (1.0, "second")
    assert runner.least(items[::-1]) == (1.0, "second")
    assert runner.greatest(items) == (2.0, "first")
    assert runner.greatest(items[::-1]) == (2.0, "first")


def test_empty_pick_fails():
    with pytest.raises(runner.CharacterisationError):
        runner.least([])
    with pytest.raises(runner.CharacterisationError):
        runner.greatest([])


@pytest.mark.parametrize("low, high", [(("ss", -20.0), ("fs", 85.0)), (("fs", 85.0), ("ss", -20.0))])
def test_integral_gi_worst_follows_the_run(low, high):
    print(f"gi of direct16 least at {low}, greatest at {high}")
    results = synthetic()
    results[job("integral", *low)]["direct16_low_gi_ns"] = 0.5
    results[job("integral", *high)]["direct16_low_gi_ns"] = 2.0
    summary = runner.summarise(results)
    row = next(row for row in summary["integral"] if row["candidate"] == "direct16" and row["level"] == "low")
    assert row["gi_low"] == (pytest.approx(0.5 * 16), runner.where(job("integral", *low)))
    assert row["gi_high"] == (pytest.approx(2.0 * 16), runner.where(job("integral", *high)))
    assert row["leak_mv"][1] == runner.where(job("integral", *low))


@pytest.mark.parametrize("worst", ["sf", "fs"])
def test_leakage_worst_corner_and_floor(worst):
    print(f"greatest pfet leak at {worst}")
    results = synthetic()
    results[job("leakage", worst, 85.0)]["off_p_load_pa"] = 90.0
    results[job("leakage", "ss", 85.0)]["off_p_load_pa"] = 30.0
    summary = runner.summarise(results)
    row = next(row for row in summary["leakage"] if row["size"] == "p_load")
    assert (row["worst_pa"], row["worst_corner"]) == (90.0, worst)
    assert runner.floors(summary["leakage"])["p_load"] == pytest.approx(900e-12)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_floor_room_takes_the_least_device(order):
    print(f"load at {order[0]} and tail at {order[1]} of their floors")
    results = synthetic()
    for value in results.values():
        if "direct16_low_load_pa" in value:
            for device, *_ in decks.INTEGRAL_DEVICES["direct16"]:
                value[f"direct16_low_{device}_pa"] = 100.0
            value["direct16_low_load_pa"] = order[0] * 10
            value["direct16_low_tail_pa"] = order[1] * 10
    summary = runner.summarise(results)
    row = next(row for row in summary["integral"] if row["candidate"] == "direct16" and row["level"] == "low")
    device = "load" if order[0] < order[1] else "tail"
    assert row["floor_room"][0] == pytest.approx(min(order))
    assert row["floor_room"][1].endswith(device)


@pytest.mark.parametrize("corner", ["fs", "sf"])
def test_window_takes_the_worse_of_fs_and_sf(corner):
    print(f"offset of 6 mV at {corner}, 85 C")
    results = synthetic()
    results[job("integral", corner, 85.0)]["direct8_low_offset_mv"] = -6.0
    results[job("integral", "tt", 85.0)]["direct8_low_offset_mv"] = 20.0
    summary = runner.summarise(results)
    row = next(row for row in summary["integral"] if row["candidate"] == "direct8" and row["level"] == "low")
    assert row["window_mv"] == (pytest.approx(6.0 + 1e3 * 10e-12 / 1e-9), runner.where(job("integral", corner, 85.0)))
    assert row["offset_mv"][0] == 20.0


def test_output_reach_takes_the_weaker_side():
    print("0.4 V reach of 80 % on top and 70 % below")
    results = synthetic()
    for value in results.values():
        if "plain_high_over_pct" in value:
            value["plain_high_over_pct"] = 80.0
            value["plain_high_under_pct"] = -70.0
    row = next(row for row in runner.summarise(results)["output"]
               if row["candidate"] == "plain" and row["level"] == "high")
    assert row["reach_pct"][0] == 70.0


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)])
def test_integral_room_takes_the_least_device(order):
    print(f"tail at {order[0]} Ut and its cascode at {order[1]} Ut")
    results = synthetic()
    for value in results.values():
        if "mirror15_low_tail_room_ut" in value:
            for device, *_ in decks.INTEGRAL_ROOM["mirror15"]:
                value[f"mirror15_low_{device}_room_ut"] = 20.0
            value["mirror15_low_tail_room_ut"] = order[0]
            value["mirror15_low_tail_cascode_room_ut"] = order[1]
    row = next(row for row in runner.summarise(results)["integral"]
               if row["candidate"] == "mirror15" and row["level"] == "low")
    assert row["room_ut"][0] == min(order)
    assert row["room_ut"][1].endswith("tail" if order[0] < order[1] else "tail_cascode")


@pytest.mark.parametrize("worst", [("fs", 85.0), ("ss", -20.0)])
def test_output_input_current_takes_the_greatest(worst):
    print(f"well input drawing 40 pA at {worst}, 25 pA at tt, 27 C")
    results = synthetic()
    results[job("output", *worst)]["well_low_input_pa"] = 40.0
    results[job("output", "tt", 27.0)]["well_low_input_pa"] = 25.0
    row = next(row for row in runner.summarise(results)["output"]
               if row["candidate"] == "well" and row["level"] == "low")
    assert row["input_pa"] == (40.0, runner.where(job("output", *worst)))


@pytest.mark.parametrize("order", [(2.0, 6.0), (6.0, 2.0)])
def test_well_conditions_name_the_least_room(order):
    print(f"well pair B at {order[0]} Ut and its tail at {order[1]} Ut, fs 85 C")
    results = synthetic()
    figures = results[job("output", "fs", 85.0)]
    for device, *_ in decks.OUTPUT_ROOM["well"]:
        figures[f"well_low_{device}_room_ut"] = 10.0
    figures["well_low_pair_b_room_ut"] = order[0]
    figures["well_low_tail_room_ut"] = order[1]
    row = next(row for row in runner.summarise(results)["well"]
               if row["level"] == "low" and row["where"] == "fs 85C")
    assert row["room"] == (min(order), "pair_b" if order[0] < order[1] else "tail")


# Gate area

NESTED = [".subckt chain d g s b", "Xa u g s b nfet w=2 l=3", "Xb d g u b nfet w=2 l=3", ".ends",
          ".subckt top a", "X1 a a a a chain", "X2 a a a a pfet w=1 l=4", ".ends"]


def test_gate_area_counts_nested_chains():
    print("a chain of two 2/3 um units beside a 1/4 um device")
    assert runner.subcircuit_areas(NESTED)["top"] == pytest.approx(16.0)


@pytest.mark.parametrize("line", ["X1 a a a a nowhere", "X2 a a a a pfet w=x l=4", "X2 a a a a pfet w=1"])
def test_gate_area_of_unknown_or_garbled_device_fails(line):
    print(f"counting {line!r}")
    with pytest.raises(runner.CharacterisationError):
        runner.subcircuit_areas(NESTED[:5] + [line, ".ends"])


def test_gate_area_of_mirror15_by_hand():
    print("mirror15: pair, mirror, tail and diode with their cascodes")
    pair = 2 * decks.MIRROR_PAIR_CHAINS * 8 * 1 * 20
    mirror = 2 * decks.MIRROR_LOAD_CHAINS * 64 * 0.42 * 20
    bias = (decks.DIODE_UNITS["mirror15"] + decks.MIRROR_TAIL_UNITS) * (1 * 16 + 1 * 20)
    assert runner.gate_area_um2("mirror15") == pytest.approx(pair + mirror + bias)
    with pytest.raises(runner.CharacterisationError):
        runner.gate_area_um2("mirror16")


def test_gi_of_zero_fails():
    results = synthetic()
    results[job("integral", "tt", 27.0)]["cascode16_high_gi_ns"] = 0.0
    with pytest.raises(runner.CharacterisationError, match="gi"):
        runner.summarise(results)


def test_missing_run_fails():
    print("dropping the fs, 85 C leakage run")
    results = synthetic()
    del results[job("leakage", "fs", 85.0)]
    with pytest.raises(runner.CharacterisationError, match="leakage"):
        runner.summarise(results)


def test_pelgrom_hand_figure():
    print("Pelgrom figure of direct16 from its terms")
    slopes = {key: 1.0 for key, *_ in decks.SIZES}
    ut = 0.025
    pair = math.sqrt(2) * 5.456e-3 / 8
    loads = (10.89e-3 / math.sqrt(134.4)) ** 2 + (10.89e-3 / math.sqrt(67.2)) ** 2
    bias = 2 * (5.456e-3 / 4) ** 2
    expected = 1e3 * math.hypot(pair, 2 * ut * math.sqrt((loads + bias) / ut ** 2))
    assert runner.pelgrom_mv("direct16", slopes, ut) == pytest.approx(expected)


def test_report_prints_figures_and_tables():
    summary = runner.summarise(synthetic())
    lines = runner.figure_lines(summary)
    assert all(" = " in line for line in lines)
    assert len({line.split(" = ")[0] for line in lines}) == len(lines)
    assert "Clamp of the servo capacitor" in runner.tables(summary)


# A real run

def test_one_clamp_run(tmp_path):
    print("running the clamp deck at tt, 27 C")
    figures = runner.read("clamp", runner.run_job(job("clamp", "tt", 27.0), tmp_path))
    assert all(math.isfinite(value) for value in figures.values())
    assert 0 < figures["clamp_narrow_leak_pa"] < 100


def test_run_with_unknown_corner_fails(tmp_path):
    with pytest.raises(runner.CharacterisationError, match="xx"):
        runner.run_job(job("clamp", "xx", 27.0), tmp_path)


# The mirror candidate at sf, 85 C

MIRROR_SIGMA_MV = 0.579


@pytest.fixture(scope="module")
def slow_hot(tmp_path_factory):
    print("running the integral deck at sf, 85 C")
    folder = tmp_path_factory.mktemp("integral_sf_85")
    return runner.read("integral", runner.run_job(job("integral", "sf", 85.0), folder))


def test_mirror15_holds_the_window_at_1_7_na(slow_hot):
    gi_ns = slow_hot["mirror15_low_gi_ns"]
    ratio = gi_ns * 15 / slow_hot["low_g_ns"]
    window = abs(slow_hot["mirror15_low_offset_mv"]) + 1e3 * 10e-12 / (1e-9 * gi_ns)
    print(f"gi/target {ratio:.3f}, window {window:.2f} mV, with 4 sigma {window + 4 * MIRROR_SIGMA_MV:.2f} mV")
    assert 0.9 < ratio < 1.1
    assert window + 4 * MIRROR_SIGMA_MV < 10


@pytest.mark.xfail(strict=True, reason="at 26 nA the 0.42/1280 um mirror chain needs so much Vsg that the pair's "
                                       "A side leaves saturation at sf, and gi falls to about 0.28 of g/15")
def test_mirror15_gi_at_26_na(slow_hot):
    ratio = slow_hot["mirror15_high_gi_ns"] * 15 / slow_hot["high_g_ns"]
    print(f"gi/target at 26 nA: {ratio:.3f}")
    assert 0.9 < ratio < 1.1
