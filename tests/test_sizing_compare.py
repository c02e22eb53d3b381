# Sizing figures against second simulations

import cmath
import importlib.util
import math
import statistics
import subprocess
import sys
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from bhiquad.sizing import Device, Sizes, characteristic, dominant_pair, node_offset, state_matrix

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sizing_compare.py"

spec = importlib.util.spec_from_file_location("sizing_compare", SCRIPT)
bench = importlib.util.module_from_spec(spec)
sys.modules["sizing_compare"] = bench
spec.loader.exec_module(bench)

UT = bench.thermal_voltage(27.0)
LINEAR = sorted(set(bench.TOLERANCES) - bench.LOG_SPREAD)
LOGARITHMIC = sorted(bench.LOG_SPREAD)


def passes(key, predicted, simulated):
    return bench.agreement(predicted, simulated, key)[1]


# Check the agreement limits

@pytest.mark.parametrize("key", LINEAR)
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_linear_tolerance_passes(key, side):
    assert passes(key, 2.0, 2.0 * (1 + side * 0.999 * bench.TOLERANCES[key]))


@pytest.mark.parametrize("key", LINEAR)
@pytest.mark.parametrize("side", [1, -1])
def test_just_past_linear_tolerance_fails(key, side):
    assert not passes(key, 2.0, 2.0 * (1 + side * 1.001 * bench.TOLERANCES[key]))


@pytest.mark.parametrize("key", LOGARITHMIC)
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_factor_tolerance_passes(key, side):
    assert passes(key, 0.025, 0.025 * (1 + bench.TOLERANCES[key]) ** (side * 0.999))


@pytest.mark.parametrize("key", LOGARITHMIC)
@pytest.mark.parametrize("side", [1, -1])
def test_just_past_factor_tolerance_fails(key, side):
    assert not passes(key, 0.025, 0.025 * (1 + bench.TOLERANCES[key]) ** (side * 1.001))


@pytest.mark.parametrize("key", sorted(bench.TOLERANCES))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(key, factor):
    assert not passes(key, 1.0, factor)


@pytest.mark.parametrize("key", sorted(bench.TOLERANCES))
@pytest.mark.parametrize("predicted, simulated", [(1.0, -1.0), (-1.0, 1.0), (-1.0, -1.0)])
def test_swapped_sense_fails(key, predicted, simulated):
    assert not passes(key, predicted, simulated)


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 1.0), (1.0, math.nan), (1.0, math.inf), (0.0, 1.0), (1.0, 0.0),
    (None, 1.0), (1.0, None), ("1.0.0", 1.0), (1.0, "garbled"),
])
def test_missing_or_garbled_figure_fails(predicted, simulated):
    assert not passes("gm", predicted, simulated)


def test_pelgrom_tolerance_against_sampling_error():
    # A 40-sample sigma has a standard error of about 0.113 in its logarithm
    error = 1 / math.sqrt(2 * (bench.SAMPLES - 1))
    for side in (1, -1):
        assert passes("pelgrom", 1.0, math.exp(side * 2.5 * error))
        assert not passes("pelgrom", 2.0, math.exp(3 * error))
        assert not passes("pelgrom", 0.5, math.exp(-3 * error))


def test_node_tolerance_against_sampling_error():
    # A 60-sample sigma has a standard error of about 0.092 in its logarithm
    error = 1 / math.sqrt(2 * (bench.NODE_SAMPLES - 1))
    for side in (1, -1):
        assert passes("node", 1.0, math.exp(side * 2.8 * error))
        assert not passes("node", 2.0, math.exp(4 * error))
        assert not passes("node", 0.5, math.exp(-4 * error))


# Report the verdicts

def test_comparison_lines_and_verdict():
    good = bench.Comparison("gm", {"predicted_ns": 163.1}, [("gm", 1.0, 1.01, "gm")])
    assert good.passed
    assert good.lines()[-1] == "compare gm: pass"
    assert "gm_predicted_ns = 163.1" in good.lines()

    bad = bench.Comparison("q", {}, [("q_a", 1.0, 1.0, "q"), ("q_b", 1.0, 1.01, "q")])
    assert not bad.passed
    assert bad.failures == ["q_b"]
    assert bad.lines()[-1] == "compare q: FAIL"


def test_comparison_without_checks_fails():
    assert not bench.Comparison("n", {"predicted": 1.3}).passed


@pytest.mark.parametrize("simulated, code", [(1.0, 0), (2.0, 1), (-1.0, 1)])
def test_main_exit_code(monkeypatch, capsys, simulated, code):
    comparisons = [bench.Comparison("gm", {}, [("gm", 1.0, 1.0, "gm")]),
                   bench.Comparison("n", {}, [("n", 1.0, simulated, "n")])]
    monkeypatch.setattr(bench, "compare_all", lambda: comparisons)
    assert bench.main() == code
    out = capsys.readouterr().out
    assert "compare gm: pass" in out
    assert ("compare n: pass" if code == 0 else "compare n: FAIL") in out


@pytest.mark.parametrize("error", [bench.CompareError("ngspice is not on the PATH"), ValueError("PDK_ROOT is not set")])
def test_main_fails_when_run_cannot_be_made(monkeypatch, error):
    def broken():
        raise error

    monkeypatch.setattr(bench, "compare_all", broken)
    assert bench.main() == 2


# Read ngspice output

OUTPUT = """
Circuit: * Input pair and input device at the sizing's point
No. of Data Rows : 1
source_v = 0.261943
replica_v = 0.26209
Note: Simulation executed from .control section
"""


def test_figures_parse():
    assert bench.read_figures(OUTPUT, ["source_v", "replica_v"]) == {"source_v": 0.261943, "replica_v": 0.26209}


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("replica_v = 0.26209\n", ""),
    OUTPUT + "replica_v = 0.26209\n",
    OUTPUT.replace("0.26209", "0.26.209"),
    OUTPUT.replace("0.26209", "nan"),
    OUTPUT.replace("0.26209", ""),
    OUTPUT.replace("0.26209", "$&replica_v"),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(bench.CompareError):
        bench.read_figures(text, ["source_v", "replica_v"])


def table_text(columns, rows):
    lines = [" ".join(f"{name:>20}" for name in columns)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def pair_rows(tail=21.8e-9, n=1.29, sense=1):
    rows = []
    for k in range(-bench.PAIR_POINTS, bench.PAIR_POINTS + 1):
        vd = k * bench.PAIR_STEP
        split = math.tanh(sense * vd / (2 * n * UT))
        rows.append([vd, tail / 2 * (1 + split), tail / 2 * (1 - split)])
    return rows


def gate_rows(current=10.84e-9, n=1.29):
    return [[k * bench.GATE_STEP, current * math.exp(k * bench.GATE_STEP / (n * UT))]
            for k in range(-bench.GATE_POINTS, bench.GATE_POINTS + 1)]


def test_table_parses():
    sweep, ia, ib = bench.read_table(table_text(["v-sweep", "ia", "ib"], pair_rows()), ["v-sweep", "ia", "ib"])
    assert len(sweep) == 2 * bench.PAIR_POINTS + 1
    assert ia[bench.PAIR_POINTS] == pytest.approx(ib[bench.PAIR_POINTS])


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GOOD_TABLE = table_text(["v-sweep", "ia", "ib"], pair_rows())


@pytest.mark.parametrize("text", [
    "",
    GOOD_TABLE.replace("ia", "ix", 1),
    table_text(["v-sweep", "ia"], [row[:2] for row in pair_rows()]),
    garble(GOOD_TABLE, "e-09", "e-0.9"),
    garble(GOOD_TABLE, "e-09", "e-09 1.0"),
    GOOD_TABLE.rstrip().rsplit(" ", 1)[0],
    table_text(["v-sweep", "ia", "ib"], [[0.0, math.nan, 1.0]] * 5),
    table_text(["v-sweep", "ia", "ib"], pair_rows()[:2]),
])
def test_garbled_table_fails(text):
    with pytest.raises(bench.CompareError):
        bench.read_table(text, ["v-sweep", "ia", "ib"])


# Take slopes from the sweeps

def test_pair_slope_is_tail_over_4_n_ut():
    table = [list(column) for column in zip(*pair_rows(tail=21.8e-9, n=1.29))]
    slope = bench.pair_slope(table, 21.8e-9)
    assert slope == pytest.approx(21.8e-9 / (4 * 1.29 * UT), rel=1e-3)


def test_swapped_drains_fail_the_comparison():
    table = [list(column) for column in zip(*pair_rows(sense=-1))]
    slope = bench.pair_slope(table, 21.8e-9)
    assert slope < 0
    assert not passes("gm", 21.8e-9 / (4 * 1.29 * UT), slope)


@pytest.mark.parametrize("change", ["unbalanced", "tail", "short", "offset"])
def test_pair_sweep_off_its_point_fails(change):
    rows = pair_rows()
    if change == "unbalanced":
        rows[bench.PAIR_POINTS][1] *= 1.01
    elif change == "tail":
        rows = [[row[0], 0.9 * row[1], 0.9 * row[2]] for row in rows]
    elif change == "short":
        rows = rows[:-1]
    else:
        rows = [[row[0] + 0.3 * bench.PAIR_STEP, row[1], row[2]] for row in rows]
    with pytest.raises(bench.CompareError):
        bench.pair_slope([list(column) for column in zip(*rows)], 21.8e-9)


def test_slope_factor_is_recovered():
    table = [list(column) for column in zip(*gate_rows(n=1.29))]
    assert bench.slope_factor(table, 10.84e-9, UT) == pytest.approx(1.29, rel=1e-6)


@pytest.mark.parametrize("rows", [
    gate_rows(current=12e-9),
    [[vg, -current] for vg, current in gate_rows()],
    gate_rows()[1:],
])
def test_gate_sweep_off_its_point_fails(rows):
    with pytest.raises(bench.CompareError):
        bench.slope_factor([list(column) for column in zip(*rows)], 10.84e-9, UT)


# Take the mismatch sigma

def test_relative_sigma():
    values = [1000.0 * k for k in range(bench.SAMPLES)]
    ratios = [1 + value / 1e6 for value in values]
    mean = sum(ratios) / len(ratios)
    expected = math.sqrt(sum((r - mean) ** 2 for r in ratios) / (len(ratios) - 1)) / mean
    assert bench.relative_sigma(values, values[0], values[0]) == pytest.approx(expected)


@pytest.mark.parametrize("values, repeat", [
    ([1000.0 * k for k in range(bench.SAMPLES - 1)], 0.0),
    ([1000.0 * k for k in range(bench.SAMPLES)], 1.0),
    ([1000.0 * (k // 2) for k in range(bench.SAMPLES)], 0.0),
    ([5.0] * bench.SAMPLES, 5.0),
])
def test_mismatch_run_that_did_not_take_fails(values, repeat):
    with pytest.raises(bench.CompareError):
        bench.relative_sigma(values, repeat, values[0])


def test_nominal_ratio_counts_units_side_by_side():
    sizes = Sizes(diode=Device("nfet_01v8_lvt", 8, 16), tail=Device("nfet_01v8_lvt", 8, 16, 1, 2))
    assert bench.nominal_ratio(sizes) == pytest.approx(2.0)


def test_pelgrom_figure_from_the_module_constants():
    sizes = Sizes(diode=Device("nfet_01v8_lvt", 8, 8), tail=Device("nfet_01v8_lvt", 16, 8))
    result = SimpleNamespace(sizes=sizes, n1=1.3)
    expected = math.sqrt((5.456e-3 / 8) ** 2 + (5.456e-3 / math.sqrt(128)) ** 2) / (1.3 * UT)
    assert bench.pelgrom_sigma(result, UT) == pytest.approx(expected)


# Read the BP response

def bandpass_rows(f0=5000.0, quality=2.0, start=250.0, stop=100e3, points=20000):
    rows = []
    for k in range(points + 1):
        f = start * (stop / start) ** (k / points)
        x = f / f0
        rows.append([f, (x / quality) / math.hypot(1 - x * x, x / quality)])
    return [list(column) for column in zip(*rows)]


@pytest.mark.parametrize("quality", [0.7, 2.0, 8.0])
def test_bandpass_recovers_f0_and_q(quality):
    f0, found = bench.bandpass(bandpass_rows(quality=quality))
    assert f0 == pytest.approx(5000.0, rel=1e-3)
    assert found == pytest.approx(quality, rel=1e-3)


@pytest.mark.parametrize("larger", [0, 1])
def test_bandpass_takes_the_larger_of_two_peaks(larger):
    low, high = bandpass_rows(f0=2000.0, quality=8), bandpass_rows(f0=20000.0, quality=8)
    scale = (1.0, 0.5) if larger == 0 else (0.5, 1.0)
    magnitude = [scale[0] * a + scale[1] * b for a, b in zip(low[1], high[1])]
    f0, _ = bench.bandpass([low[0], magnitude])
    assert f0 == pytest.approx((2000.0, 20000.0)[larger], rel=2e-3)


@pytest.mark.parametrize("table", [
    bandpass_rows(start=5000.0),
    bandpass_rows(start=4900.0, stop=5100.0),
    bandpass_rows(quality=0.02),
    [bandpass_rows()[0][::-1], bandpass_rows()[1]],
])
def test_bandpass_without_its_points_fails(table):
    with pytest.raises(bench.CompareError):
        bench.bandpass(table)


# Simulate the linear biquad

G = 2 * math.pi * 5e3 * 5e-12
MODEL = {
    "g": (G, G, G / 2),
    "c": (5.1e-12, 5.2e-12, 5.2e-12),
    "conductance": (1.5e-10, 1e-10, 1.5e-10),
    "lags": (2e-8, 2e-8, 3.4e-8),
    "servo": (G / 12500, G / 125, G / 10, 5e-12),
}

# A servo strong enough to move Q by 2 % against its old form, whose output gain was the integral's
STRONG = dict(MODEL, servo=(G / 20, G / 20, G / 2, 5e-12))


def simulate(model, tmp_path):
    bench.run_ngspice(bench.biquad_deck(model, 5e3), tmp_path, "biquad")
    return bench.bandpass(bench.read_table((tmp_path / "bp.txt").read_text(), ["frequency", "bp"]))


def test_deck_agrees_with_the_state_matrix(tmp_path):
    print("running the AC deck of the linear biquad")
    simulated = simulate(MODEL, tmp_path)
    predicted = bench.model_pair(MODEL, 5e3)
    assert passes("f0", predicted[0], simulated[0])
    assert passes("q", predicted[1], simulated[1])


@pytest.mark.parametrize("node", [0, 2])
def test_loss_left_out_or_reversed_fails(tmp_path, node):
    print(f"running the AC deck with a loss of {bench.LOSS_SHARE} g on node {node + 1}")
    lossy = bench.with_loss(MODEL, node, bench.LOSS_SHARE * G)
    simulated = simulate(lossy, tmp_path)
    right = bench.model_pair(lossy, 5e3)
    assert passes("f0", right[0], simulated[0]) and passes("q", right[1], simulated[1])
    for wrong in (MODEL, bench.with_loss(MODEL, node, -bench.LOSS_SHARE * G)):
        found = bench.model_pair(wrong, 5e3)
        assert not (passes("f0", found[0], simulated[0]) and passes("q", found[1], simulated[1]))


def test_servo_of_the_deck_is_the_state_matrix_servo(tmp_path):
    print("running the AC deck with a strong servo")
    simulated = simulate(STRONG, tmp_path)
    right = bench.model_pair(STRONG, 5e3)
    assert passes("f0", right[0], simulated[0]) and passes("q", right[1], simulated[1])
    integral, proportional, output, capacitor = STRONG["servo"]
    for servo in ((integral, proportional, integral, capacitor), (integral, proportional, -output, capacitor),
                  (integral, -proportional, output, capacitor), None):
        found = bench.model_pair(dict(STRONG, servo=servo), 5e3)
        assert not (passes("f0", found[0], simulated[0]) and passes("q", found[1], simulated[1]))


def exact_determinant(matrix):
    rows = [[Fraction(value) for value in row] for row in matrix]
    result = Fraction(1)
    for i in range(len(rows)):
        pivot = next(r for r in range(i, len(rows)) if rows[r][i] != 0)
        if pivot != i:
            rows[i], rows[pivot] = rows[pivot], rows[i]
            result = -result
        result *= rows[i][i]
        for r in range(i + 1, len(rows)):
            factor = rows[r][i] / rows[i][i]
            rows[r] = [a - factor * b for a, b in zip(rows[r], rows[i])]
    return result


def test_pole_figures_with_fast_lags():
    w0 = 2 * math.pi * 5e3
    matrix = state_matrix(*MODEL["g"], list(MODEL["c"]), MODEL["conductance"], MODEL["lags"], MODEL["servo"])
    scaled = [[value / w0 for value in row] for row in matrix]
    exact = exact_determinant([[-value for value in row] for row in scaled])
    assert characteristic(scaled)[-1] == pytest.approx(float(exact), rel=1e-3)
    assert dominant_pair(matrix, w0)[2] < 0


def test_servo_deck_lines():
    lines = bench.biquad_deck(STRONG, 5e3).splitlines()
    for line in (f"Gsi 0 ns n3 0 {G / 20:.9e}", "Cs ns 0 5.000000000e-12", f"Gso n3 0 ns 0 {G / 2:.9e}",
                 f"Gsp n3 0 n3 0 {G / 20:.9e}"):
        assert line in lines


# Read the study's servo point

STUDY = """* Behavioural biquad with a PI DC servo into node 3
.param vdd=1.2 vcm=0.6 c=5p f0=5k q=2
.param kp=125 ki=12500 ko=10 cs=5p slim=0.5
.param gp={g/kp} gi={g/ki} go={g/ko} isl={slim*ib}
Cs ns 0 {cs}
Gsi 0 ns n3 cm {gi}
Bso n3 0 I = isl*tanh((gp*(v(n3)-v(cm)) + go*(v(ns)-v(cm)))/isl)
"""


def test_study_servo_parses():
    servo = bench.study_servo(STUDY)
    assert servo == pytest.approx({"integral": 1 / 12500, "proportional": 1 / 125, "output": 1 / 10,
                                   "capacitor": 5e-12})


def test_study_servo_ignores_spacing_and_case():
    assert bench.study_servo(STUDY.replace("Gsi 0 ns", "GSI  0  ns").replace(" + go", "+go")) == \
        bench.study_servo(STUDY)


def test_study_model_servo_is_the_module_servo():
    servo = bench.read_study_servo()
    assert servo == pytest.approx({"integral": bench.sizing.SERVO_INTEGRAL,
                                   "proportional": bench.sizing.SERVO_PROPORTIONAL,
                                   "output": bench.sizing.SERVO_OUTPUT, "capacitor": bench.sizing.SERVO_CAPACITOR})


@pytest.mark.parametrize("old, new", [
    ("Gsi 0 ns n3 cm {gi}\n", ""),
    ("Gsi 0 ns n3 cm {gi}", "Gsi ns 0 n3 cm {gi}"),
    ("+ go*(v(ns)", "- go*(v(ns)"),
    ("gp*(v(n3)-v(cm))", "gp*(v(ns)-v(cm))"),
    ("go={g/ko}", "go={g/ki}"),
    (" cs=5p", ""),
    ("cs=5p", "cs=5"),
    ("ki=12500", "ki={2*kp}"),
    ("ko=10", "ko=-10"),
    ("kp=125", "kp=12x5"),
    (".param vdd=1.2", ".param ki=100 vdd=1.2"),
])
def test_garbled_study_servo_fails(old, new):
    with pytest.raises(bench.CompareError):
        bench.study_servo(garble(STUDY, old, new))


def test_missing_study_model_fails(tmp_path):
    with pytest.raises(bench.CompareError, match="no study model"):
        bench.read_study_servo(tmp_path / "biquad.cir")


# Refuse runs that cannot be made

def test_ngspice_error_fails(tmp_path):
    deck = "* broken\n.include /nonexistent/models.spice\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.CompareError):
        bench.run_ngspice(deck, tmp_path, "broken")


def test_ngspice_control_error_fails(tmp_path):
    deck = "* control error\nR1 a 0 1\nV1 a 0 1\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n"
    with pytest.raises(bench.CompareError):
        bench.run_ngspice(deck, tmp_path, "control")


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.CompareError, match="not on the PATH"):
        bench.run_ngspice("* empty\n.end\n", tmp_path, "empty")


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.CompareError):
        bench.read_output(tmp_path, "bp.txt")


# Sweep one output stack

def output_rows(nfet=64e-12, pfet=22e-12, current=10.81e-9, load=10.71e-9, sense=1):
    rows = []
    for k in range(-bench.OUTPUT_POINTS, bench.OUTPUT_POINTS + 1):
        v = k * bench.OUTPUT_STEP
        sink, source = current + sense * nfet * v, load - sense * pfet * v
        rows.append([v, sink - source, sink, source])
    return rows


def columns(rows):
    return [list(column) for column in zip(*rows)]


def test_output_conductance_and_its_parts():
    total, nfet, pfet = bench.output_conductance(columns(output_rows()), 10.81e-9, 10.71e-9)
    assert total == pytest.approx(86e-12, rel=1e-6)
    assert nfet == pytest.approx(64e-12, rel=1e-6)
    assert pfet == pytest.approx(22e-12, rel=1e-6)


def test_output_with_swapped_sense_fails():
    total, _, _ = bench.output_conductance(columns(output_rows(sense=-1)), 10.81e-9, 10.71e-9)
    assert total < 0
    assert not passes("conductance", 86e-12, total)


@pytest.mark.parametrize("change", ["input device", "load", "short", "offset"])
def test_output_sweep_off_its_point_fails(change):
    rows = output_rows()
    if change == "input device":
        rows = output_rows(current=1.02 * 10.81e-9)
    elif change == "load":
        rows = output_rows(load=0.98 * 10.71e-9)
    elif change == "short":
        rows = rows[1:]
    else:
        rows = [[row[0] + 0.3 * bench.OUTPUT_STEP, *row[1:]] for row in rows]
    with pytest.raises(bench.CompareError):
        bench.output_conductance(columns(rows), 10.81e-9, 10.71e-9)


def phase_columns(delay, f0=5e3, gm=3.3e-7, sense=1, points=bench.PHASE_POINTS, stop=None):
    stop = stop or f0
    frequency = [stop * k / points for k in range(1, points + 1)]
    current = [sense * gm * cmath.exp(-2j * math.pi * f * delay) for f in frequency]
    return frequency, [value.real for value in current], [value.imag for value in current]


@pytest.mark.parametrize("delay", [2.5e-8, 2.2e-7])
def test_phase_lag_is_recovered(delay):
    lag, gain = bench.phase_lag(*phase_columns(delay), 5e3, "test")
    assert lag == pytest.approx(2 * math.pi * 5e3 * delay, rel=1e-9)
    assert abs(gain) == pytest.approx(3.3e-7)


def test_phase_lead_fails_the_comparison():
    lag, _ = bench.phase_lag(*phase_columns(-2.5e-8), 5e3, "test")
    assert lag < 0
    assert not passes("lag", 2 * math.pi * 5e3 * 2.5e-8, lag)


@pytest.mark.parametrize("table", [
    phase_columns(2.5e-8, sense=-1),
    phase_columns(2.5e-8, points=bench.PHASE_POINTS - 1),
    phase_columns(2.5e-8, stop=6e3),
    phase_columns(2e-5),
])
def test_phase_off_its_points_fails(table):
    with pytest.raises(bench.CompareError):
        bench.phase_lag(*table, 5e3, "test")


def element_names(deck):
    return [line.split()[0].lower() for line in deck.splitlines()
            if line.strip() and line.split()[0][0].isalpha() and not line.startswith((".", "*"))]


def test_stack_deck_names_every_element_once():
    result = SimpleNamespace(sizes=Sizes(), ibias=10.45e-9, tail3=10.45e-9, f0=5e3, point={"tail_i": 20.9e-9})
    deck, names = bench.stack_deck(result, "* models")
    elements = element_names(deck.split(".control")[0])
    assert len(elements) == len(set(elements))
    assert "ac lin 5 1000 5000" in deck.splitlines()
    assert "pair_drain_v" in names and "load_cascode_gate_q" in names


def test_offset_deck_names_every_element_once():
    deck, _ = bench.offset_deck(RESULT, "* models", 3, BIAS)
    elements = element_names(deck.split(".control")[0])
    assert len(elements) == len(set(elements))


POINT = {"pmain_gds": 4.0e-9, "cmain_gds": 2.0e-9, "cmain_gm": 3.0e-7, "cmain_gmbs": 5.0e-8,
         "load_gds_main": 1.2e-9, "kmain_gds": 1.0e-8, "kmain_gm": 2.0e-7, "kmain_gmbs": 5.0e-8}


def test_conductance_parts_halve_the_input_device_and_count_gmbs():
    parts = bench.conductance_parts(POINT)
    assert parts["nfet"] == pytest.approx(0.5 * 4.0e-9 * 2.0e-9 / 3.5e-7)
    assert parts["pfet"] == pytest.approx(1.2e-9 * 1.0e-8 / 2.5e-7)


@pytest.mark.parametrize("first, second", [("cmain_gm", "cmain_gmbs"), ("kmain_gm", "kmain_gmbs")])
def test_conductance_parts_take_gm_and_gmbs_in_either_order(first, second):
    swapped = dict(POINT, **{first: POINT[second], second: POINT[first]})
    assert bench.conductance_parts(swapped) == pytest.approx(bench.conductance_parts(POINT))


@pytest.mark.parametrize("name", sorted(POINT))
def test_conductance_parts_without_a_figure_fail(name):
    point = dict(POINT)
    del point[name]
    with pytest.raises(KeyError):
        bench.conductance_parts(point)


def test_load_n_is_the_whole_stack_not_its_first_unit():
    point = {"lmain_id": 10.4e-9, "lmain_gm": 9.4e-8, "load_id_main": 10.4e-9, "load_gm_main": 1.26e-7}
    assert bench.load_slope_factor(point, UT) == pytest.approx(10.4e-9 / (1.26e-7 * UT))
    swapped = dict(point, lmain_gm=1.26e-7, load_gm_main=9.4e-8)
    assert bench.load_slope_factor(swapped, UT) == pytest.approx(10.4e-9 / (9.4e-8 * UT))


def test_node_two_must_take_one_main_output(monkeypatch, tmp_path):
    monkeypatch.setitem(bench.sizing.NODE_OUTPUTS, "node2", [("ota1", 1), ("ota3", 1)])
    with pytest.raises(bench.CompareError, match="node 2"):
        bench.compare_stack(SimpleNamespace(), tmp_path, UT)


# Sample the node DC

G = 2 * math.pi * 5e3 * 5e-12
RESULT = SimpleNamespace(sizes=Sizes(), ibias=10.43e-9, tail3=10.43e-9, g=G, n1=1.249, n3=1.229,
                         copy_gain={"tail": 1.005}, point={"load_id_main": 10.43e-9, "load_gm_main": 1.26e-7})
BIAS = {"cascode_gate_main": 0.87, "cascode_gate_q": 0.868, "load_cascode_gate_main": 0.602,
        "load_cascode_gate_q": 0.637, "pair_drain_v": 0.432}
SAMPLE = {"main_a": 1.9e-10, "q_a": -6.2e-11, "main_vds": 0.147, "q_vds": 0.143, "main_vsd": 0.21,
          "q_vsd": 0.19, "slope": -G * 1.03}


def sample_text(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_node_voltage_is_the_current_over_g():
    assert bench.node_voltage(SAMPLE, G) == pytest.approx(1.28e-10 / G)


def test_offset_deck_has_both_outputs_and_the_stepped_gate():
    deck, names = bench.offset_deck(RESULT, "* models", 7, BIAS)
    lines = deck.splitlines()
    assert ".option temp=27 seed=7" in lines
    for line in ("Vomain omain node 0", "Voq oq node 0", "Vnode node cm 0", "Vstep gamain cm 0", "Vcq cq 0 0.868"):
        assert line in lines
    assert any(line.startswith("Xamain damain gamain smain 0 ") for line in lines)
    assert any(line.startswith("Xaq daq cm sq 0 ") for line in lines)
    assert names == ["main_a", "q_a", "main_vds", "q_vds", "main_vsd", "q_vsd", "slope"]


def test_offset_deck_takes_the_q_tail_from_the_q_tail_diode():
    deck, _ = bench.offset_deck(RESULT, "* models", 7, BIAS)
    lines = deck.splitlines()
    assert "Idq 0 gdq 1.043000000e-08" in lines
    assert "Idmain 0 gdmain 1.043000000e-08" in lines
    assert "Xdq gdq gdq 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16" in lines
    assert "Xtq tdq gdq 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16" in lines
    assert not any(line.startswith("Xtqp1 ") for line in lines)
    assert "Xtmainp1 tdmain gdmain 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=16" in lines


def test_offset_sample_reads_its_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, folder, name: sample_text(SAMPLE))
    assert bench.offset_sample(RESULT, "* models", 1, BIAS, tmp_path) == SAMPLE


@pytest.mark.parametrize("name, value", [
    ("main_vds", bench.sizing.PAIR_VDS + 1.001 * bench.SAMPLE_BIAS_LIMIT),
    ("q_vsd", bench.sizing.LOAD_VSD - 1.001 * bench.SAMPLE_BIAS_LIMIT),
    ("slope", -1.005 * G * (1 + 1.001 * bench.SAMPLE_GAIN_LIMIT)),
    ("slope", -1.005 * G * (1 - 1.001 * bench.SAMPLE_GAIN_LIMIT)),
    ("slope", 1.005 * G),
    ("q_a", "nan"),
    ("main_a", None),
])
def test_offset_sample_off_its_point_fails(monkeypatch, tmp_path, name, value):
    figures = dict(SAMPLE)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, folder, name: sample_text(figures))
    with pytest.raises(bench.CompareError):
        bench.offset_sample(RESULT, "* models", 1, BIAS, tmp_path)


def test_node_sigma():
    values = [1e-4 * k for k in range(bench.NODE_SAMPLES)]
    assert bench.node_sigma(values, values[0], values[0]) == pytest.approx(statistics.stdev(values))


@pytest.mark.parametrize("values, repeat", [
    ([1e-4 * k for k in range(bench.NODE_SAMPLES - 1)], 0.0),
    ([1e-4 * k for k in range(bench.NODE_SAMPLES)], 1e-4),
    ([1e-4 * (k // 2) for k in range(bench.NODE_SAMPLES)], 0.0),
])
def test_node_run_that_did_not_take_fails(values, repeat):
    with pytest.raises(bench.CompareError):
        bench.node_sigma(values, repeat, values[0])


def test_node_parts_rebuild_the_module_figure():
    parts = bench.node_parts(RESULT, UT)
    n_load = 10.43e-9 / (1.26e-7 * UT)
    q_gain = 1.249 / (2 * 1.229)
    expected = node_offset(Sizes(), 1.249, n_load, UT, 0.5, q_gain)
    assert math.sqrt(sum(value ** 2 for value in parts.values())) == pytest.approx(expected, rel=1e-12)
    assert parts["pair"] == pytest.approx(math.sqrt(2) * 5.456e-3 / math.sqrt(Sizes().pair.area))
    assert parts["q_pair"] == pytest.approx(q_gain * parts["pair"])


@pytest.mark.parametrize("n1, n3", [(1.249, 1.229), (1.229, 1.249)])
def test_node_parts_take_the_q_pair_through_g3_over_g1(n1, n3):
    parts = bench.node_parts(SimpleNamespace(**dict(vars(RESULT), n1=n1, n3=n3, tail3=2 * RESULT.ibias)), UT)
    assert parts["q_pair"] / parts["pair"] == pytest.approx(n1 / n3)


def test_node_offset_counts_the_q_tail_diode():
    sizes = Sizes()
    smaller = Sizes(q_diode=Device("nfet_01v8_lvt", 2, 16))
    n_load = 10.43e-9 / (1.26e-7 * UT)
    assert node_offset(smaller, 1.249, n_load, UT, 0.5, 0.5) > node_offset(sizes, 1.249, n_load, UT, 0.5, 0.5)


# Run the whole comparison

COMPARISONS = ["gm", "n", "pelgrom", "q", "conductance", "conductance_pair", "lag", "load_n", "node"]
MISSES = {}


@pytest.fixture(scope="module")
def whole_run():
    print("running benches/sizing_compare.py")
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=900, cwd=ROOT)
    print(done.stdout)
    print(done.stderr)
    return done


def test_whole_script_runs(whole_run):
    assert whole_run.returncode in (0, 1), "the script could not make its comparisons"
    lines = whole_run.stdout.splitlines()
    for name in COMPARISONS:
        assert f"compare {name}: pass" in lines or f"compare {name}: FAIL" in lines
    run_time = [float(line.split("=")[1]) for line in lines if line.startswith("run_time_s =")]
    assert len(run_time) == 1 and run_time[0] > 0


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in COMPARISONS
])
def test_comparison_agrees(whole_run, name):
    assert f"compare {name}: pass" in whole_run.stdout.splitlines()


def test_whole_script_exits_with_0(whole_run):
    assert whole_run.returncode == 0
