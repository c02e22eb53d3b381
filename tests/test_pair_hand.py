# Pair offset sigma against the Pelgrom hand calculation

import importlib.util
import math
import os
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "pair_hand.py"

spec = importlib.util.spec_from_file_location("pair_hand", SCRIPT)
hand = importlib.util.module_from_spec(spec)
sys.modules["pair_hand"] = hand
spec.loader.exec_module(hand)

NFET = hand.DEVICES["nfet"]
PFET = hand.DEVICES["pfet"]

SAMPLE_OUTPUT = """
Circuit: * Pair offset, mismatch sample 1
No. of Data Rows : 241
nfet_offset         =  -5.853172e-03
pfet_offset         =  -6.897195e-03
nfet_offset_mv = -5.85317
pfet_offset_mv = -6.89719
nfet_gm_ns = 77.6454
pfet_gm_ns = 59.1518
nfet_source_v = 0.28575
pfet_source_v = 0.890857
Note: Simulation executed from .control section
"""

SECTION = """
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/models_fet.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
"""

CONSTANTS = f"""
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_{NFET} = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_{PFET} = 1.089e-02 ;  Pmos LowVt VT
"""


def device_model(device, extra=""):
    return "\n".join([
        f".subckt  {device}  d g s b  mult=1",
        ".param  l = 1 w = 1 nf = 1",
        f"M{device}  d g s b model l = {{l}} w = {{w}} nf = {{nf}}",
        "* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
        f"+ delvto = {{0.01*(0.02*8/l+0.98)+sw_mm_vth0_{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}",
        *([extra] if extra else []),
        f".ends {device}",
    ])


MODELS = device_model(NFET) + "\n\n" + device_model(PFET) + "\n"


def write_kit(root, section=SECTION, constants=CONSTANTS, models=MODELS, kit="sky130A"):
    combined = Path(root) / kit / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(section)
    (combined / "continuous" / "models_global.spice").write_text(constants)
    (combined / "continuous" / "models_fet.spice").write_text(models)
    return str(root)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# Read the kit

def test_real_kit_gives_the_known_constants():
    print("reading the kit's tt_mm mismatch terms")
    kit = hand.kit_mismatch(os.environ.get("PDK_ROOT"))
    assert kit["mismatch_factor"] == 1
    assert kit["nfet"]["a_vt"] == pytest.approx(5.456e-3)
    assert kit["pfet"]["a_vt"] == pytest.approx(1.089e-2)
    assert hand.offset_sigma_mv(kit["nfet"]["a_vt"]) == pytest.approx(2.728, rel=1e-4)
    assert hand.offset_sigma_mv(kit["pfet"]["a_vt"]) == pytest.approx(5.445, rel=1e-4)


def test_written_kit_parses(tmp_path):
    kit = hand.kit_mismatch(write_kit(tmp_path))
    assert kit["nfet"]["a_vt"] == pytest.approx(5.456e-3)
    assert kit["pfet"]["a_vt"] == pytest.approx(1.089e-2)
    assert kit["models"][0] == ".param MC_MM_SWITCH=1"
    assert any(line.endswith("continuous/models_fet.spice") and line.startswith(".include /") for line in kit["models"])


@pytest.mark.parametrize("change", [
    {"section": SECTION.replace("tt_mm", "tt_other")},
    {"section": garble(SECTION, ".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")},
    {"section": garble(SECTION, ".param mismatch_factor=1\n.include continuous/models_global",
                       ".include continuous/models_global")},
    {"section": garble(SECTION, ".param mismatch_factor=1\n.include continuous/models_global",
                       ".param mismatch_factor=one\n.include continuous/models_global")},
    {"section": garble(SECTION, "continuous/models_global.spice\n.include continuous/models_fet.spice\n.endl tt_mm",
                       "continuous/models_global.spice\n.include continuous/missing.spice\n.endl tt_mm")},
    {"constants": CONSTANTS.replace(f"+ sw_mm_vth0_{NFET} = 5.456e-03 ;  Nmos LowVt VT\n", "")},
    {"constants": CONSTANTS + f"+ sw_mm_vth0_{NFET} = 6.0e-03\n"},
    {"constants": garble(CONSTANTS, "5.456e-03", "5.4.56e-03")},
    {"constants": garble(CONSTANTS, "1.089e-02", "-1.089e-02")},
    {"models": device_model(NFET)},
    {"models": MODELS + device_model(NFET)},
    {"models": garble(MODELS, "/sqrt(l*w*mult)}", "/(l*w*mult)}")},
    {"models": garble(MODELS, "/sqrt(l*w*mult)}", "/sqrt(l*w)}")},
    {"models": garble(MODELS, "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,1.0,3)/sqrt(l*w*mult)}")},
    {"models": garble(MODELS, "* + deltox", "+ deltox")},
    {"models": device_model(NFET) + "\n" + device_model(PFET, "+ mulu0 = {1+0.01*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1,1)}")},
])
def test_missing_or_garbled_kit_fails(tmp_path, change):
    with pytest.raises(hand.HandCheckError):
        hand.kit_mismatch(write_kit(tmp_path, **change))


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(hand.HandCheckError):
        hand.kit_mismatch(write_kit(tmp_path), kit="nokit")
    with pytest.raises(hand.HandCheckError):
        hand.kit_mismatch("")


# Pelgrom

def test_pelgrom_formula():
    assert hand.offset_sigma_mv(5e-3, width=1, length=2, units=4) == pytest.approx(1e3 * math.sqrt(2) * 5e-3 / math.sqrt(8))
    assert hand.offset_sigma_mv(5e-3, units=1) == pytest.approx(2 * hand.offset_sigma_mv(5e-3, units=4))
    assert hand.offset_sigma_mv(5e-3, factor=2) == pytest.approx(2 * hand.offset_sigma_mv(5e-3))


@pytest.mark.parametrize("args", [(0,), (-5e-3,), (5e-3, 0), (5e-3, 1, 1, 2, 0)])
def test_pelgrom_refuses_nonpositive_inputs(args):
    with pytest.raises(hand.HandCheckError):
        hand.offset_sigma_mv(*args)


# Read one sample

def test_sample_output_parses():
    assert hand.parse_sample(SAMPLE_OUTPUT) == {"nfet": -5.85317, "pfet": -6.89719}


@pytest.mark.parametrize("text", [
    "",
    garble(SAMPLE_OUTPUT, "nfet_offset_mv = -5.85317\n", ""),
    SAMPLE_OUTPUT + "pfet_offset_mv = 1.0\n",
    garble(SAMPLE_OUTPUT, "pfet_offset_mv = -6.89719", "pfet_offset_mv = nan"),
    garble(SAMPLE_OUTPUT, "nfet_offset_mv = -5.85317", "nfet_offset_mv = -5.8.5317"),
    garble(SAMPLE_OUTPUT, "nfet_offset_mv = -5.85317", "nfet_offset_mv = $&nfet_offset_mv"),
    garble(SAMPLE_OUTPUT, "pfet_offset_mv = -6.89719", "pfet_offset_mv = -60.0"),
    garble(SAMPLE_OUTPUT, "nfet_offset_mv = -5.85317", "nfet_offset_mv = 61"),
])
def test_missing_or_garbled_sample_fails(text):
    with pytest.raises(hand.HandCheckError):
        hand.parse_sample(text)


def test_bench_without_title_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(".control\nop\n.endc\n.end\n")
    with pytest.raises(hand.HandCheckError, match="title"):
        hand.sample_deck([], 1, bench=bench)


def test_missing_bench_or_view_fails(tmp_path):
    with pytest.raises(hand.HandCheckError, match="missing"):
        hand.sample_deck([], 1, bench=tmp_path / "none.sp")
    with pytest.raises(hand.HandCheckError, match="missing"):
        hand.sample_deck([], 1, views=tmp_path)


def test_sample_deck_carries_seed_and_cells():
    deck = hand.sample_deck([".param MC_MM_SWITCH=1"], 7)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert ".option seed=7" in lines
    assert ".param vdd=1.2" in lines
    assert sum(line.startswith(".include") and line.endswith(("pair_nfet.spice", "pair_pfet.spice")) for line in lines) == 2


# Sigma and tolerance

def test_sample_sigma():
    assert hand.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("values", [[], [2.0], [1.5, 1.5, 1.5]])
def test_sigma_without_spread_fails(values):
    with pytest.raises(hand.HandCheckError):
        hand.sample_sigma(values)


def test_standard_error_needs_two_samples():
    with pytest.raises(hand.HandCheckError):
        hand.standard_error(1)


def test_tolerance_catches_a_factor_of_two():
    # A right sigma must pass, and a half or double one fail, within three standard errors of the draw.
    spread = 3 * hand.standard_error(hand.SAMPLES)
    assert hand.standard_error(60) == pytest.approx(0.0921, rel=1e-3)
    assert spread < hand.TOLERANCE
    assert 0.5 * (1 + spread) < 1 - hand.TOLERANCE
    assert 2.0 * (1 - spread) > 1 + hand.TOLERANCE


@pytest.mark.parametrize("predicted", [2.728, 5.445])
def test_just_inside_tolerance_passes(predicted):
    hand.compare(predicted, predicted * (1 + 0.999 * hand.TOLERANCE))
    hand.compare(predicted, predicted * (1 - 0.999 * hand.TOLERANCE))


@pytest.mark.parametrize("predicted", [2.728, 5.445])
def test_just_past_tolerance_fails(predicted):
    with pytest.raises(hand.HandCheckError):
        hand.compare(predicted, predicted * (1 + 1.001 * hand.TOLERANCE))
    with pytest.raises(hand.HandCheckError):
        hand.compare(predicted, predicted * (1 - 1.001 * hand.TOLERANCE))


@pytest.mark.parametrize("predicted, simulated", [(2.728, 5.456), (2.728, 1.364), (5.445, 10.89), (5.445, 2.7225)])
def test_factor_of_two_fails(predicted, simulated):
    with pytest.raises(hand.HandCheckError):
        hand.compare(predicted, simulated)


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 2.7), (2.7, math.inf), (2.7, 0.0), (0.0, 2.7), (2.7, -2.7)])
def test_unusable_sigma_fails(predicted, simulated):
    with pytest.raises(hand.HandCheckError):
        hand.compare(predicted, simulated)


# Run ngspice

def test_ngspice_error_fails(tmp_path):
    deck = "* broken\n.include /nonexistent/pair.spice\n.control\nop\n.endc\n.end\n"
    with pytest.raises(hand.HandCheckError):
        hand.run_ngspice(deck, tmp_path, "broken")


def test_failed_measure_fails(tmp_path):
    deck = "* no crossing\nV1 a 0 1\nR1 a 0 1k\n.control\ndc V1 0 1 0.1\nmeas dc x when v(a)=5\n.endc\n.end\n"
    with pytest.raises(hand.HandCheckError, match="error"):
        hand.run_ngspice(deck, tmp_path, "nocross")


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(hand.HandCheckError, match="not on the PATH"):
        hand.run_ngspice("* empty\n.end\n", tmp_path, "empty")


def test_two_real_samples_differ(tmp_path):
    print("running two mismatch samples of the bench")
    kit = hand.kit_mismatch(os.environ.get("PDK_ROOT"))
    offsets = hand.run_samples(kit["models"], 2, tmp_path)
    for polarity, values in offsets.items():
        print(f"{polarity}: {values} mV")
        assert len(values) == 2 and values[0] != values[1]


# Run the full comparison

def test_hand_calculation_agrees_with_bench():
    print(f"running {hand.SAMPLES} mismatch samples of the bench with ngspice")
    results = hand.hand_check()
    for polarity, result in results.items():
        print(f"{polarity}: predicted {result['predicted']:.3f} mV, simulated {result['simulated']:.3f} mV")
        assert result["samples"] == hand.SAMPLES
        hand.compare(result["predicted"], result["simulated"])


# Check the exit codes

def results_with(nfet, pfet):
    return {
        "nfet": {"a_vt": 5.456e-3, "predicted": 2.728, "simulated": nfet, "mean": 0.1, "samples": 60},
        "pfet": {"a_vt": 1.089e-2, "predicted": 5.445, "simulated": pfet, "mean": -0.2, "samples": 60},
    }


@pytest.mark.parametrize("nfet, pfet, code", [
    (2.9, 5.2, 0),
    (5.5, 5.2, 1),
    (2.9, 10.9, 1),
    (1.3, 5.2, 1),
    (2.9, 2.7, 1),
])
def test_main_exit_code(monkeypatch, capsys, nfet, pfet, code):
    monkeypatch.setattr(hand, "hand_check", lambda: results_with(nfet, pfet))
    assert hand.main() == code
    assert ("agreement = pass" if code == 0 else "agreement = fail") in capsys.readouterr().out


def test_main_fails_when_run_cannot_be_made(monkeypatch):
    def broken():
        raise hand.HandCheckError("ngspice not found on PATH")

    monkeypatch.setattr(hand, "hand_check", broken)
    assert hand.main() == 2
