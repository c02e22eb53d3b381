# Behavioural biquad study runner

import cmath
import importlib.util
import math
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "biquad_model" / "run_study.py"

spec = importlib.util.spec_from_file_location("run_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
sys.modules["run_study"] = study
spec.loader.exec_module(study)

def model(**changes):
    values = study.read_model()
    values.update(changes)
    return values


# Parse the model and the deck output

def test_model_parameters_read_suffixes_and_skip_expressions():
    values = study.model_parameters(".param c=5p f0=5k g={tau*f0*c}\n* .param x=1\n.param big=2meg\n")
    assert values == {"c": 5e-12, "f0": 5e3, "big": 2e6}


def test_model_missing_parameter_fails(tmp_path):
    path = tmp_path / "biquad.cir"
    path.write_text("* model\n.param c=5p cs=5p n=1.3 tempc=27 vcm=0.6 vdd=1.2 gleak=1f kp=125 ki=12500\n")
    with pytest.raises(study.StudyError, match="ko"):
        study.read_model(path)


def test_model_file_missing_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no model"):
        study.read_model(tmp_path / "absent.cir")


def test_figures_parsed_and_padded_lines_ignored():
    text = "Circuit: * x\nflow                =  3.895825e+03\nlp_dc_gain = 1.00016\nap_thd_pct = 5.1E-02\n"
    assert study.parse_figures(text, "deck") == {"lp_dc_gain": 1.00016, "ap_thd_pct": 0.051}


@pytest.mark.parametrize("line", ["lp_dc_gain = abc", "lp_dc_gain = nan", "lp_dc_gain = 1 2",
                                  "lp_dc_gain = inf", "lp_dc_gain = 1_0"])
def test_garbled_figure_fails(line):
    with pytest.raises(study.StudyError, match="lp_dc_gain"):
        study.parse_figures(f"f0_hz = 5000\n{line}\n", "deck")


def test_figure_printed_twice_fails():
    with pytest.raises(study.StudyError, match="twice"):
        study.parse_figures("q = 2\nq = 2\n", "deck")


def test_missing_figure_fails():
    with pytest.raises(study.StudyError, match="bp_q"):
        study.require({"bp_f0_hz": 5e3}, ["bp_f0_hz", "bp_q"], "deck")


def test_condition_not_applied_fails():
    with pytest.raises(study.StudyError, match="instead of"):
        study.check_condition({"f0_hz": 5e3, "q": 2}, 1e3, 2, "deck")


# Checks at their limits and the worst of a set

def test_at_most_passes_at_the_bound_and_misses_just_past():
    ledger = study.Ledger(out=lambda line: None)
    assert ledger.at_most("a", 0.2, 0.2)
    assert not ledger.at_most("b", 0.2 * (1 + 1e-9), 0.2)
    assert ledger.at_least("c", 0.1, 0.1)
    assert not ledger.at_least("d", 0.1 * (1 - 1e-9), 0.1)
    assert ledger.count == 4 and ledger.misses == ["b", "d"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    values = [("x", -0.3), ("y", 0.2), ("z", 0.25)][::order]
    assert study.worst_abs(values) == ("x", -0.3)
    assert study.worst_high(values) == ("z", 0.25)
    assert study.worst_low(values) == ("x", -0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst_high([])


def test_db_errors_skip_the_notch():
    f0, q = 5e3, 2
    points = [(f0, -150.0), (0.1 * f0, 0.05)]
    errors = study.db_errors("br", points, f0, q)
    assert [frequency for frequency, _ in errors] == [0.1 * f0]


# Bench verdicts at their limits

def step_figures(**changes):
    figures = {"step_level": 0.2, "step_stop_s": 1.6}
    for mode in study.MODES:
        values = {"v1_mv": 0.0, "v2_mv": 10.0, "v3_mv": 0.0, "vs_mv": 150.0, "rail_margin_v": 0.45,
                  "drift_mv": 0.0, "settle_s": 0.1, "window_s": 0.1, "gain": 1.0, "servo_drive": 0.5,
                  "v3_peak_mv": 590.0, "servo_balance": 0.0}
        values.update(changes.get(mode, {}))
        figures.update({f"{mode}_step_{kind}": value for kind, value in values.items()})
    return figures


@pytest.mark.parametrize("changes,failed", [
    ({"lp": {"v2_mv": 67.0}}, []),
    ({"lp": {"v2_mv": -67.0 * (1 + 1e-9)}}, ["lp"]),
    ({"bp": {"rail_margin_v": 0.1}}, []),
    ({"bp": {"rail_margin_v": 0.1 * (1 - 1e-9)}}, ["bp"]),
    ({"ap": {"drift_mv": 0.01 * (1 + 1e-9)}, "hp": {"v1_mv": 80.0}}, ["hp", "ap"]),
])
def test_step_limits(changes, failed):
    ledger = study.Ledger(out=lambda line: None)
    summary = study.evaluate_step(step_figures(**changes), 67.0, ledger, "t", "step")
    assert [mode for mode in study.MODES if not summary[mode]["passed"]] == failed
    assert ledger.misses == [f"t.{mode}.step" for mode in failed]


def test_step_missing_figure_fails():
    figures = step_figures()
    del figures["br_step_drift_mv"]
    with pytest.raises(study.StudyError, match="br_step_drift_mv"):
        study.evaluate_step(figures, 67.0, study.Ledger(out=lambda line: None), "t", "step")


@pytest.mark.parametrize("worst,vs,passed", [(1.0, 500.0, True), (1.0 + 1e-9, 0.0, False),
                                             (0.0, 500.0 + 1e-6, False)])
def test_startup_limits(worst, vs, passed):
    figures = {"startup_stop_s": 1.6}
    for rail in ("vdd", "vss"):
        figures.update({f"startup_{rail}_start_v": 0.0, f"startup_{rail}_worst_mv": 0.0,
                        f"startup_{rail}_vs_mv": 0.0, f"startup_{rail}_drift_mv": 0.0,
                        f"startup_{rail}_return_s": 0.5})
    figures["startup_rest_v3_mv"] = -0.95
    figures["startup_vss_worst_mv"] = worst
    figures["startup_vss_vs_mv"] = vs
    ledger = study.Ledger(out=lambda line: None)
    summary = study.evaluate_startup(figures, 600.0, ledger, "t", "startup")
    assert summary["vdd"]["passed"] and summary["vss"]["passed"] == passed


@pytest.mark.parametrize("order", [1, -1])
def test_thd_takes_the_worst_ap_point_in_both_orders(order):
    readings = list(zip(("ap_0.1", "ap_1", "ap_10"), (51.0, 1.5, 0.001), (0.02, 0.15, 1.0)))[::order]
    figures = {}
    for point in (p for group in study.THD_POINTS.values() for p in group):
        figures.update({f"{point}_thd_pct": 0.5, f"{point}_thd1_input": 0.3, f"{point}_thd1_edge": 0})
    for point, thd, level in readings:
        figures.update({f"{point}_thd_pct": thd, f"{point}_thd1_input": level})
    summary = study.evaluate_thd(figures, study.Ledger(out=lambda line: None), "t", "thd")
    assert summary["ap"]["thd"] == 51.0 and summary["ap"]["at"] == "ap_0.1"
    assert summary["ap"]["input"] == 0.02 and summary["ap"]["limit_at"] == "ap_0.1"


def offset_figures(f0, q, leak_pa=10.0, v3=None, v1_scale=1.0, leak_v3=None):
    values = model()
    vlin = study.linear_range(values)
    ib = 2 * math.pi * f0 * values["c"] * vlin
    shift = study.leak_shift(values, f0, leak_pa * 1e-12)
    v1 = -1e3 * vlin * math.atanh(1e-9 / ib)
    v2 = 1e3 * vlin * math.atanh((1e-9 + ib / q * math.tanh(shift / vlin)) / ib)
    held = 1e3 * shift
    return {"offset_na": 1.0, "leak_pa": leak_pa, "offset_servo_balance": 0.0,
            "leak_v1_mv": 0.0, "leak_v2_mv": held / q, "leak_v3_mv": held if leak_v3 is None else leak_v3,
            "leak_vs_mv": 0.7, "offset_v1_mv": v1 * v1_scale, "offset_v2_mv": v2,
            "offset_v3_mv": held if v3 is None else held + v3, "offset_vs_mv": 100.0}


@pytest.mark.parametrize("v1_scale,v3,passed", [(1.0, 0.1, True), (1.0499, 0.0, True), (1.0501, 0.0, False),
                                                (1.0, 0.1001, False), (1.0, -0.1001, False), (-1.0, 0.0, False)])
def test_offset_limits(v1_scale, v3, passed):
    figures = offset_figures(5e3, 2, v3=v3, v1_scale=v1_scale)
    summary = study.evaluate_offset(figures, model(), 5e3, 2, study.Ledger(out=lambda line: None), "t", "offset")
    assert summary["passed"] == passed and summary["leak_passed"]


def test_leak_hand_value():
    # 10 pA against 2/29 g at 1 kHz
    values = model()
    gi = 2 * math.pi * 1e3 * values["c"] / values["ki"]
    assert study.leak_shift(values, 1e3, 10e-12) == pytest.approx(-10e-12 / gi)
    assert 1e3 * abs(study.leak_shift(values, 1e3, 10e-12)) == pytest.approx(4.6155, rel=1e-3)


@pytest.mark.parametrize("leak_v3,passed", [(None, True), (-0.92310 * 1.0499, True), (-0.92310 * 1.0501, False),
                                            (0.92310, False)])
def test_leak_against_its_hand_value(leak_v3, passed):
    figures = offset_figures(5e3, 8, leak_v3=leak_v3)
    ledger = study.Ledger(out=lambda line: None)
    summary = study.evaluate_offset(figures, model(), 5e3, 8, ledger, "t", "offset")
    assert summary["leak_passed"] == passed


def test_leak_past_its_bound_misses():
    # the hand value itself past 5 mV: a smaller integral gain at 1 kHz
    values = model(ki=16.5)
    figures = offset_figures(1e3, 8)
    figures["leak_v3_mv"] = 1e3 * study.leak_shift(values, 1e3, 10e-12)
    ledger = study.Ledger(out=lambda line: None)
    summary = study.evaluate_offset(figures, values, 1e3, 8, ledger, "t", "offset")
    assert abs(figures["leak_v3_mv"]) > study.LEAK_V3_MV and not summary["leak_passed"]
    assert "t.leak" in ledger.misses


@pytest.mark.parametrize("leak_v3,passed", [(0.0, True), (0.1, True), (0.1 * (1 + 1e-9), False)])
def test_leak_of_zero(leak_v3, passed):
    figures = offset_figures(5e3, 2, leak_pa=0.0, leak_v3=leak_v3)
    summary = study.evaluate_offset(figures, model(), 5e3, 2, study.Ledger(out=lambda line: None), "t", "offset")
    assert summary["leak_passed"] == passed


def test_leak_option_reaches_the_decks(tmp_path):
    options = study.arguments(["--leak", "0"])
    assert options.leak == 0.0
    values = dict(study.read_model(), ileak=2e-12)
    servo = {key: values[key] for key in study.SERVO_KEYS}
    runs = study.plan_runs(tmp_path, [(5e3, 2.0)], values, servo)
    step = next(path for key, path, *_ in runs if key == ("f5k_q2", "step"))
    assert "ileak=2e-12" in step.read_text()
    assert {leak for key, _, _, _, leak in runs if key[0].endswith("reversed")} == {-2.0}


def test_offset_missing_figure_fails():
    figures = offset_figures(5e3, 2)
    del figures["leak_v3_mv"]
    with pytest.raises(study.StudyError, match="leak_v3_mv"):
        study.evaluate_offset(figures, model(), 5e3, 2, study.Ledger(out=lambda line: None), "t", "offset")


def test_leak_sign_not_applied_fails():
    with pytest.raises(study.StudyError, match="leak of 10 pA instead of -10 pA"):
        study.check_condition({"f0_hz": 5e3, "q": 2, "leak_pa": 10.0}, 5e3, 2, "deck", -10.0)
    with pytest.raises(study.StudyError, match="leak_pa"):
        study.check_condition({"f0_hz": 5e3, "q": 2}, 5e3, 2, "deck", 10.0)


# Passband and the tails' leak

def pass_figures(levels, low=1e-3, high=0.1, f0=5e3):
    count = len(levels)
    figures = {"lp_pass_points": count}
    for j, level in enumerate(levels):
        figures[f"lp_pass_hz_{j}"] = f0 * low * (high / low) ** (j / (count - 1))
        figures[f"lp_pass_db_{j}"] = level
    return figures


@pytest.mark.parametrize("worst,passed", [(0.2, True), (-0.2, True), (0.2 * (1 + 1e-9), False),
                                          (-0.2 * (1 + 1e-9), False)])
def test_passband_limit(worst, passed):
    levels = [0.0] * 41
    levels[20] = worst
    (frequency, deviation), _ = study.passband(pass_figures(levels), 5e3, "modes")
    assert deviation == worst and frequency == pytest.approx(5e3 * 1e-2)
    assert (abs(deviation) <= study.DB_BOUND) == passed


@pytest.mark.parametrize("order", [1, -1])
def test_passband_takes_the_worst_in_both_orders(order):
    levels = ([0.05] * 10 + [-0.3] + [0.25] + [0.0] * 29)[::order]
    (_, deviation), _ = study.passband(pass_figures(levels), 5e3, "modes")
    assert deviation == -0.3


@pytest.mark.parametrize("levels,low,high,match", [([0.0] * 40, 1e-3, 0.1, "fewer than 20"),
                                                   ([0.0] * 41, 2e-3, 0.1, "swept from"),
                                                   ([0.0] * 41, 1e-3, 0.05, "swept from")])
def test_passband_grid_refused(levels, low, high, match):
    with pytest.raises(study.StudyError, match=match):
        study.passband(pass_figures(levels, low, high), 5e3, "modes")


def test_passband_missing_point_fails():
    figures = pass_figures([0.0] * 41)
    del figures["lp_pass_db_7"]
    with pytest.raises(study.StudyError, match="lp_pass_db_7"):
        study.passband(figures, 5e3, "modes")


def test_expected_miss_counts_apart_and_a_pass_there_is_a_miss():
    ledger = study.Ledger(out=lambda line: None)
    assert not ledger.at_most("leak", 5.0, 0.2, " dB", expect_miss=True)
    assert ledger.at_most("quiet", 0.1, 0.2, " dB", expect_miss=True)
    assert ledger.expected == ["leak"] and ledger.misses == ["quiet"] and ledger.count == 2


def test_tail_leak_matches_the_hand_dip():
    # well below f0, LP = (1 - 2 e)(sC + Y) / (sC + Y + G), G = 2 (e gb + gc3), e = gc2 / g, which
    # leaves out terms of order f/f0
    f0, q = 5e3, 2
    values = model(gleak=0.0, **study.TAIL_LEAK)
    c, cs = values["c"], values["cs"]
    g = 2 * math.pi * f0 * c
    gp, gi, go = g / values["kp"], g / values["ki"], g / values["ko"]
    share, gc3 = values["tail2"], values["tail3"] * g
    conductance = 2 * (share * g / q + gc3)
    for frequency in (f0 / 1000, f0 / 200, f0 / 40):
        s = 2j * math.pi * frequency
        servo = s * c + gp + gi * go / (s * cs)
        hand = (1 - 2 * share) * servo / (servo + conductance)
        assert abs(study.model_response(values, "lp", frequency, f0, q)) == pytest.approx(abs(hand), rel=0.02)


def test_tail_cases_and_the_fix_ratio():
    servo = {"kp": 32.0}
    (leak, leaky, miss), (fix, fixed, pass_) = study.tail_cases(servo, 30)
    assert leak == "tail" and miss and fix == "tailfix" and not pass_
    assert leaky["tail2"] == pytest.approx(2.1 / 157.1) and leaky["tail3"] == pytest.approx(leaky["tail2"] / 2)
    assert fixed == {"tail2": pytest.approx(1 / 960), "tail3": pytest.approx(1 / 960)}


def tail_figures(values, level):
    figures = pass_figures([level] + [0.0] * 40)
    figures.update({"kp": values["kp"], "ki": values["ki"], "ko": values["ko"], "cs": values["cs"],
                    "servo_limit": values["slim"], "servo_clamp": study.clamp_edge(values),
                    "tail2": values["tail2"], "tail3": values["tail3"],
                    "lp_op_n1_mv": 0.0, "lp_op_n2_mv": 0.0, "lp_op_n3_mv": 0.0, "lp_op_ns_mv": 0.0})
    return figures


def test_tail_case_judges_the_passband_and_the_deck():
    values = model(**study.TAIL_LEAK)
    ledger = study.Ledger(out=lambda line: None)
    figures = tail_figures(values, 0.0)
    for j in range(41):
        hz = figures[f"lp_pass_hz_{j}"]
        figures[f"lp_pass_db_{j}"] = study.db(study.model_response(values, "lp", hz, 5e3, 2))
    summary = study.evaluate_tail(figures, values, 5e3, 2, ledger, "t.tail", "modes", True)
    assert summary["passband"] < -3
    assert ledger.expected == ["t.tail.lp.passband"] and ledger.misses == []


def test_tail_case_at_the_wrong_leak_fails():
    values = model(**study.TAIL_LEAK)
    figures = tail_figures(values, 0.0)
    figures["tail3"] = values["tail2"]
    with pytest.raises(study.StudyError, match="tail3"):
        study.evaluate_tail(figures, values, 5e3, 2, study.Ledger(out=lambda line: None), "t", "modes", True)


# Servo range, limit and off-current floor

def range_figures(**ranges):
    figures = {}
    for mode in study.MODES:
        figures[f"{mode}_dc_range"] = ranges.get(mode, 0.79)
        figures[f"{mode}_dc_range_edge"] = 0
    return figures


@pytest.mark.parametrize("ranges,passed", [({"bp": 0.76}, True), ({"br": 0.76 * (1 - 1e-9)}, False),
                                           ({"ap": 0.38}, True), ({"ap": 0.38 * (1 - 1e-9)}, False),
                                           ({"lp": 0.5, "hp": 0.5}, True)])
def test_servo_range_limit(ranges, passed):
    ledger = study.Ledger(out=lambda line: None)
    study.evaluate_range(range_figures(**ranges), ledger, "t", "range")
    assert (ledger.misses == []) == passed


@pytest.mark.parametrize("order", [1, -1])
def test_servo_range_takes_the_least_in_both_orders(order):
    pairs = [("bp", 0.78), ("ap", 0.385)][::order]
    lines = []
    study.evaluate_range(range_figures(**dict(pairs)), study.Ledger(out=lines.append), "t", "range")
    assert "t.servo_range_ibias = 0.77" in lines
    assert any("at the edge of ap's range" in line for line in lines)


@pytest.mark.parametrize("slim,passed", [(0.76 / math.tanh(1), True), (0.76 / math.tanh(1) * (1 - 1e-9), False)])
def test_limit_inside_the_linear_range(slim, passed):
    ledger = study.Ledger(out=lambda line: None)
    study.evaluate_point(model(slim=slim), [5e3], [2], ledger)
    assert (ledger.misses == []) == passed


def floor_figures(**changes):
    figures = {"floor_temp_c": 85.0, "floor_vds_v": 1.2, "floor_nfet_off_a": 3.185e-12, "floor_pfet_off_a": 90.7e-12}
    figures.update(changes)
    return figures


def test_floor_hand_value():
    lines = []
    study.evaluate_floor(floor_figures(), model(), study.Ledger(out=lines.append), "floor")
    # 10 x 3.185 pA over n Ut at 85 C, 1.3 x 30.863 mV
    found = [float(line.split(" = ")[1]) for line in lines if line.startswith("floor.nfet_gm_s = ")]
    assert found == [pytest.approx(31.85e-12 / (1.3 * 30.863e-3), rel=1e-4)]


@pytest.mark.parametrize("kp,ki,passed,smallest", [(None, None, True, "gp"), (39.5, None, True, "gp"),
                                                   (39.6, None, False, "gp"), (10.0, 39.6, False, "gi")])
def test_floor_limit_and_the_smallest_gain(kp, ki, passed, smallest):
    nfet = 10 * 3.185e-12 / (1.3 * study.thermal_voltage(85.0))
    g = 2 * math.pi * 1e3 * 5e-12
    changes = {key: value for key, value in (("kp", kp), ("ki", ki)) if value}
    lines = []
    ledger = study.Ledger(out=lines.append)
    study.evaluate_floor(floor_figures(), model(**changes), ledger, "floor")
    assert (ledger.misses == []) == passed
    assert any(f"smallest gain {smallest} =" in line for line in lines)
    assert (g / 39.5 >= nfet) and (g / 39.6 < nfet)


@pytest.mark.parametrize("changes,match", [({"floor_temp_c": 27.0}, "instead of 85 C"),
                                           ({"floor_nfet_off_a": 0.0}, "off-current"),
                                           ({"floor_pfet_off_a": -1e-12}, "off-current")])
def test_floor_refuses_a_bad_run(changes, match):
    with pytest.raises(study.StudyError, match=match):
        study.evaluate_floor(floor_figures(**changes), model(), study.Ledger(out=lambda line: None), "floor")


def test_floor_missing_figure_fails():
    figures = floor_figures()
    del figures["floor_pfet_off_a"]
    with pytest.raises(study.StudyError, match="floor_pfet_off_a"):
        study.evaluate_floor(figures, model(), study.Ledger(out=lambda line: None), "floor")


def test_floor_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(study.StudyError, match="kit models"):
        study.kit_header("fs")


# Formulas, the linear model and its poles

@pytest.mark.parametrize("mode,ratio,expected", [("lp", 1, 2.0), ("hp", 1, 2.0), ("bp", 1, 1.0),
                                                 ("ap", 0.1, 1.0), ("ap", 10, 1.0), ("lp", 1e-4, 1.0)])
def test_formula_levels(mode, ratio, expected):
    assert abs(study.formula(mode, ratio * 5e3, 5e3, 2)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("mode", list(study.MODES))
def test_linear_model_without_servo_matches_the_formula(mode):
    plain = model(kp=1e30, ki=1e30, ko=1e30, gleak=0.0)
    for ratio in (0.1, 0.5, 2, 10):
        frequency = ratio * 5e3
        assert study.model_response(plain, mode, frequency, 5e3, 4) == pytest.approx(
            study.formula(mode, frequency, 5e3, 4), rel=1e-9, abs=1e-12)


def test_roots_of_a_known_polynomial():
    # (s - 1)(s + 2)(s^2 + s + 1)
    found = sorted(study.roots([1, 2, 0, -1, -2]), key=lambda r: (r.real, r.imag))
    expected = sorted([1, -2, cmath.exp(2j * math.pi / 3), cmath.exp(-2j * math.pi / 3)],
                      key=lambda r: (r.real, r.imag))
    for got, want in zip(found, expected):
        assert abs(got - want) < 1e-9


def test_poles_of_the_biquad_and_the_servo():
    f0, q = 5e3, 2
    w0 = 2 * math.pi * f0
    found = study.poles(model(), f0, q)
    fast = [p for p in found if abs(p) > 0.1 * w0]
    assert len(fast) == 2
    for pole in fast:
        assert abs(pole) / w0 == pytest.approx(1, rel=0.01)
        assert -abs(pole) / (2 * pole.real) == pytest.approx(q, rel=0.01)
    # servo pair near sqrt(gi go / (C Cs)), damped by gp
    values = model()
    corner = w0 / math.sqrt(values["ki"] * values["ko"] * values["cs"] / values["c"])
    for pole in study.servo_poles(values, f0, q):
        assert pole.real < 0 and abs(pole) == pytest.approx(corner, rel=0.1)


def test_reversed_integral_gives_a_right_half_plane_pole():
    ledger = study.Ledger(out=lambda line: None)
    assert study.evaluate_poles(model(), 5e3, 2, ledger, "good") < 0
    assert study.evaluate_poles(model(ki=-15.0), 5e3, 2, ledger, "bad") > 0
    assert ledger.misses == ["bad.poles"]


# Command

def test_bad_frequency_refused():
    with pytest.raises(SystemExit):
        study.arguments(["--f0", "5x"])


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study.shutil, "which", lambda name: None)
    assert study.main(["--out", str(tmp_path), "--f0", "5k", "--q", "2"]) == 2


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nR1 1 0 1\n.control\nop\nlet x = v(n9)\necho \"x = $&x\"\n.endc\n.end\n")
    with pytest.raises(study.StudyError, match="broken.sp"):
        study.run_deck(deck)


def test_deck_without_ngspice_fails(tmp_path, monkeypatch):
    deck = tmp_path / "empty.sp"
    deck.write_text("* empty\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="not on the PATH"):
        study.run_deck(deck)


def test_garbled_deck_value_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nR1 1 0 1\nI1 0 1 1\n.control\nop\necho \"lp_dc_gain = high\"\n.endc\n.end\n")
    with pytest.raises(study.StudyError, match="unparsed"):
        study.run_deck(deck)


def test_wrapper_sets_the_condition(tmp_path):
    servo = {key: study.read_model()[key] for key in study.SERVO_KEYS}
    wrapper = study.write_wrapper(tmp_path, "offset", 5e3, 8, servo, "reversed", {"lsign": -1})
    assert wrapper.name == "offset_f5k_q8_reversed.sp"
    assert wrapper.read_text().startswith("* offset at f0 = 5000 Hz, Q = 8, reversed, generated by")
    figures, _ = study.run_deck(wrapper)
    study.check_condition(figures, 5e3, 8, wrapper.name, -10.0)
    values = study.read_model()
    vlin = study.linear_range(values)
    hand = 1e3 * vlin * math.atanh(1e-9 / (2 * math.pi * 5e3 * values["c"] * vlin))
    assert figures["offset_v1_mv"] == pytest.approx(-hand, rel=0.01)
    assert figures["leak_v3_mv"] == pytest.approx(1e3 * study.leak_shift(values, 5e3, -10e-12), rel=0.01)


def test_plan_names_every_deck_once(tmp_path):
    values = study.read_model()
    servo = {key: values[key] for key in study.SERVO_KEYS}
    runs = study.plan_runs(tmp_path, [(5e3, 2.0), (1e3, 8.0)], values, servo)
    keys = [key for key, *_ in runs]
    assert len(keys) == len(set(keys)) == 2 * (6 + 4 + 2)
    assert len({path for _, path, *_ in runs}) == len(runs)
    assert (("f1k_q8.reversed", "step"), -10.0) in [(key, leak) for key, _, _, _, leak in runs]


def test_slopes_at_the_operating_point():
    values = model()
    assert study.slopes(values, 5e3) == {"ota1": 1.0, "ota2": 1.0, "ota3": 1.0, "servo": 1.0}
    vlin_mv = 1e3 * study.linear_range(values)
    found = study.slopes(values, 5e3, {"n1": 0.0, "n2": vlin_mv, "n3": 0.0, "ns": 0.0})
    assert found["ota2"] == pytest.approx(1 / math.cosh(1) ** 2) and found["ota1"] == 1.0


# Servo corner and damping by hand

def test_servo_hand_figures_at_the_model_point():
    # gi = 2/29 g, go = 1.1 g onto 600 pF against C = 5 pF, gp = g/29
    model = study.read_model()
    corner, damping = study.servo_hand(model, 5e3)
    ratio = 14.5 / 1.1 * 120
    assert corner == pytest.approx(5e3 / ratio ** 0.5, rel=1e-9)
    assert damping == pytest.approx(ratio ** 0.5 / 58, rel=1e-9)
    assert (corner, damping) == (pytest.approx(125.7, rel=1e-3), pytest.approx(0.6857, rel=1e-3))


def test_model_point_is_the_drawn_servo():
    drawn = importlib.import_module("bhiquad.circuits.servo")
    values = study.read_model()
    found = {key: values[key] for key in study.SERVO_KEYS}
    print("study's servo point: " + ", ".join(f"{key} {value:.6g}" for key, value in found.items()))
    assert found == pytest.approx({"kp": 1 / drawn.PROPORTIONAL_SHARE, "ki": 1 / drawn.INTEGRAL_SHARE,
                                   "ko": 1 / drawn.OUTPUT_SHARE, "cs": drawn.CAPACITANCE,
                                   "slim": drawn.LIMIT_SHARE}, rel=1e-9)


def test_servo_hand_agrees_with_the_state_matrix():
    model = study.read_model()
    corner, damping = study.servo_hand(model, 5e3)
    for q in (1.0, 8.0):
        slowest = study.servo_poles(model, 5e3, q)[0]
        assert study.hand_agrees(abs(slowest) / (2 * math.pi), corner)
        assert study.hand_agrees(-slowest.real / abs(slowest), damping)


@pytest.mark.parametrize("found, hand, agrees", [
    (1.049, 1.0, True), (1.051, 1.0, False), (0.951, 1.0, True), (0.949, 1.0, False),
    (1.0, 1.049, True), (1.0, 0.95, False), (1.0, 0.0, False), (2.0, 1.0, False), (0.5, 1.0, False),
])
def test_hand_agreement_at_its_tolerance(found, hand, agrees):
    assert study.hand_agrees(found, hand) is agrees


def test_servo_hand_catches_a_doubled_proportional_path():
    model = dict(study.read_model(), kp=study.read_model()["kp"] / 2)
    _, damping = study.servo_hand(study.read_model(), 5e3)
    slowest = study.servo_poles(model, 5e3, 2.0)[0]
    assert not study.hand_agrees(-slowest.real / abs(slowest), damping)


# The servo capacitor's clamp

def test_clamp_sits_at_the_output_pair_range():
    values = study.read_model()
    assert values["slim"] * values["ko"] == pytest.approx(1, rel=1e-9)
    assert study.clamp_edge(values) == pytest.approx(study.linear_range(values), rel=1e-9)
    assert study.clamp_edge(dict(values, vclamp=0.1)) == 0.1


def test_clamp_option_reaches_the_decks(tmp_path):
    assert study.arguments(["--clamp", "100m"]).clamp == pytest.approx(0.1)
    values = dict(study.read_model(), vclamp=0.1)
    servo = {key: values[key] for key in study.SERVO_KEYS}
    runs = study.plan_runs(tmp_path, [(5e3, 2.0)], values, servo)
    assert all("vclamp=0.1" in path.read_text() for _, path, *_ in runs)
    plain = study.plan_runs(tmp_path, [(5e3, 2.0)], study.read_model(), servo)
    assert not any("vclamp" in path.read_text() for _, path, *_ in plain)


def test_clamp_of_zero_refused(tmp_path):
    assert study.main(["--out", str(tmp_path), "--f0", "5k", "--q", "2", "--clamp", "0"]) == 2


@pytest.mark.parametrize("clamp", [None, 0.1])
def test_modes_deck_runs_at_the_clamp(tmp_path, clamp):
    values = study.read_model()
    servo = {key: values[key] for key in study.SERVO_KEYS}
    extra = {} if clamp is None else {"vclamp": clamp}
    wrapper = study.write_wrapper(tmp_path, "modes", 5e3, 2, servo, extra=extra)
    figures, _ = study.run_deck(wrapper)
    wanted = dict(values, **extra)
    assert figures["servo_clamp"] == pytest.approx(study.clamp_edge(wanted), rel=1e-6)
    study.check_settings(figures, wanted, wrapper.name)
    with pytest.raises(study.StudyError, match="vclamp"):
        study.check_settings(figures, dict(wanted, vclamp=study.clamp_edge(wanted) * 1.01), wrapper.name)
