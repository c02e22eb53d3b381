# Mirror copy gain against the hand calculation

import importlib.util
import math
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "mirror_hand.py"

spec = importlib.util.spec_from_file_location("mirror_hand", SCRIPT)
hand = importlib.util.module_from_spec(spec)
sys.modules["mirror_hand"] = hand
spec.loader.exec_module(hand)

BENCH_OUTPUT = """
Circuit: * Mirror copy error on the schematic views
No. of Data Rows : 1
pfet_copy_err_pct = 10.2863
pfet_copy_err_pct = 10.2863
pfet_copy_err_pct = 10.2863
nfet_copy_err_pct = 11.9925
nfet_copy_err_pct = 11.9925
nfet_copy_err_pct = 11.9925
pfet_diode_v = 0.276231
nfet_diode_v = 0.309624
Note: Simulation executed from .control section
"""


def sweep_table(name, start=0.3, stop=hand.VOUT, points=hand.POINTS, current=5e-9, slope=0.3):
    rows = [
        "                                  * One mirror device",
        "-" * 80,
        f"Index   v-sweep         {name}        ",
        "-" * 80,
    ]
    for index in range(points + 1):
        vds = start + (stop - start) * index / points
        rows.append(f"{index}\t{vds:e}\t{current * math.exp(slope * (vds - start)):e}\t")
    return "\n".join(rows + ["", "Note: Simulation executed from .control section"]) + "\n"


# Run the full comparison

def test_hand_calculation_agrees_with_bench():
    print("running the bench and the device sweep with ngspice")
    results = hand.hand_check()
    for polarity, result in results.items():
        print(f"{polarity}: predicted {result['predicted']:.3f} %, simulated {result['simulated']}")
        assert len(result["simulated"]) == hand.OUTPUTS
        for simulated in result["simulated"]:
            hand.compare(result["predicted"], simulated)


# Check the agreement limits

@pytest.mark.parametrize("simulated", [10.0, -10.0])
def test_just_inside_tolerance_passes(simulated):
    hand.compare(simulated * (1 + 0.999 * hand.TOLERANCE), simulated)
    hand.compare(simulated * (1 - 0.999 * hand.TOLERANCE), simulated)


@pytest.mark.parametrize("simulated", [10.0, -10.0])
def test_just_past_tolerance_fails(simulated):
    with pytest.raises(hand.HandCheckError):
        hand.compare(simulated * (1 + 1.001 * hand.TOLERANCE), simulated)
    with pytest.raises(hand.HandCheckError):
        hand.compare(simulated * (1 - 1.001 * hand.TOLERANCE), simulated)


@pytest.mark.parametrize("predicted, simulated", [(-10.0, 10.0), (10.0, -10.0), (0.0, 10.0)])
def test_sign_swap_fails(predicted, simulated):
    with pytest.raises(hand.HandCheckError, match="sign"):
        hand.compare(predicted, simulated)


@pytest.mark.parametrize("predicted, simulated", [(20.0, 10.0), (5.0, 10.0)])
def test_factor_of_two_fails(predicted, simulated):
    with pytest.raises(hand.HandCheckError):
        hand.compare(predicted, simulated)


def test_nan_fails():
    with pytest.raises(hand.HandCheckError):
        hand.compare(math.nan, 10.0)


# Read the bench output

def test_bench_output_parses():
    bench = hand.parse_bench(BENCH_OUTPUT)
    assert bench["pfet"]["copy_err_pct"] == [10.2863] * 3
    assert bench["nfet"]["copy_err_pct"] == [11.9925] * 3
    assert bench["pfet"]["diode_v"] == 0.276231
    assert bench["nfet"]["diode_v"] == 0.309624


@pytest.mark.parametrize("text", [
    "",
    BENCH_OUTPUT.replace("nfet_copy_err_pct = 11.9925\n", "", 1),
    BENCH_OUTPUT.replace("pfet_diode_v = 0.276231\n", ""),
    BENCH_OUTPUT.replace("pfet_copy_err_pct = 10.2863", "pfet_copy_err_pct = nan", 1),
    BENCH_OUTPUT.replace("nfet_copy_err_pct = 11.9925", "nfet_copy_err_pct = 1.19.925", 1),
    BENCH_OUTPUT.replace("nfet_diode_v = 0.309624", "nfet_diode_v = $&ndiode"),
    BENCH_OUTPUT.replace("nfet_diode_v = 0.309624", "nfet_diode_v = 0.9"),
])
def test_missing_or_garbled_bench_output_fails(text):
    with pytest.raises(hand.HandCheckError):
        hand.parse_bench(text)


# Read the device sweep

def test_sweep_parses():
    vds, ids = hand.parse_sweep(sweep_table("nfet_id"), "nfet_id")
    assert len(vds) == hand.POINTS + 1
    assert vds[0] == pytest.approx(0.3)
    assert vds[-1] == pytest.approx(hand.VOUT)
    assert ids[0] == pytest.approx(5e-9)


def test_sweep_slope_is_recovered():
    ut = hand.thermal_voltage(hand.TEMP)
    vds, ids = hand.parse_sweep(sweep_table("pfet_id", slope=0.3), "pfet_id")
    assert hand.dibl_slope(vds, ids, ut) == pytest.approx(0.3, rel=1e-3)


def test_prediction_formula():
    ut = hand.thermal_voltage(hand.TEMP)
    assert ut == pytest.approx(0.025865, rel=1e-4)
    assert hand.predicted_error_pct(0.0, 0.3, 0.6, ut) == pytest.approx(0.0, abs=1e-3)
    assert hand.predicted_error_pct(0.3, 0.3, 0.6, ut) == pytest.approx(100 * (math.exp(0.09) - 1), rel=1e-3)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text", [
    "",
    sweep_table("pfet_id"),
    sweep_table("nfet_id", points=hand.POINTS - 1),
    sweep_table("nfet_id", stop=0.59),
    sweep_table("nfet_id", current=-5e-9),
    garble(sweep_table("nfet_id"), "5.000000e-09", "nan"),
    garble(sweep_table("nfet_id"), "5.000000e-09", "5.0.0e-09"),
    garble(sweep_table("nfet_id"), "\n7\t", "\n9\t"),
    sweep_table("nfet_id") + sweep_table("nfet_id"),
])
def test_missing_or_garbled_sweep_fails(text):
    with pytest.raises(hand.HandCheckError):
        hand.parse_sweep(text, "nfet_id")


# Refuse runs that cannot be made

def test_wrong_kit_fails(tmp_path):
    with pytest.raises(hand.HandCheckError):
        hand.model_library(str(tmp_path), kit="nokit")
    with pytest.raises(hand.HandCheckError):
        hand.model_library("")


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\n.include /nonexistent/mirror.spice\n.control\nop\n.endc\n.end\n"
    with pytest.raises(hand.HandCheckError, match="exited"):
        hand.run_ngspice(deck, tmp_path, "broken")


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(hand.HandCheckError, match="not on the PATH"):
        hand.run_ngspice("* empty\n.end\n", tmp_path, "empty")


# Check the exit codes

def results_with(simulated):
    return {
        "pfet": {"diode_v": 0.28, "slope": 0.3, "predicted": 10.0, "simulated": [10.0, 10.0, 10.0]},
        "nfet": {"diode_v": 0.31, "slope": 0.3, "predicted": 12.0, "simulated": simulated},
    }


@pytest.mark.parametrize("simulated, code", [
    ([12.0, 12.0, 12.0], 0),
    ([24.0, 12.0, 12.0], 1),
    ([12.0, 12.0, 24.0], 1),
    ([12.0, -12.0, 12.0], 1),
])
def test_main_exit_code(monkeypatch, capsys, simulated, code):
    monkeypatch.setattr(hand, "hand_check", lambda: results_with(simulated))
    assert hand.main() == code
    assert ("agreement = pass" if code == 0 else "agreement = fail") in capsys.readouterr().out


def test_main_fails_when_run_cannot_be_made(monkeypatch):
    def broken():
        raise hand.HandCheckError("ngspice not found on PATH")

    monkeypatch.setattr(hand, "hand_check", broken)
    assert hand.main() == 2
