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


@pytest.mark.parametrize("v1,v3,passed", [(-6.385, 0.1, True), (-6.385 * 1.0499, 0.0, True),
                                          (-6.385 * 1.0501, 0.0, False), (-6.385, 0.1001, False)])
def test_offset_limits(v1, v3, passed):
    ib = 10.5632e-9
    vlin = 67.2488e-3
    expected = 1e3 * vlin * math.atanh(1e-9 / ib)
    figures = {"offset_na": 1.0, "offset_v1_mv": v1 * expected / 6.385, "offset_v2_mv": expected,
               "offset_v3_mv": v3, "offset_vs_mv": 138.0, "offset_servo_balance": 0.0}
    summary = study.evaluate_offset(figures, ib, vlin, study.Ledger(out=lambda line: None), "t", "offset")
    assert summary["passed"] == passed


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
    slow = study.servo_poles(model(), f0, q)
    assert all(abs(p.imag) < 1e-6 * abs(p) and p.real < 0 for p in slow)


def test_reversed_integral_gives_a_right_half_plane_pole():
    ledger = study.Ledger(out=lambda line: None)
    assert study.evaluate_poles(model(), 5e3, 2, ledger, "good") < 0
    assert study.evaluate_poles(model(ki=-12500.0), 5e3, 2, ledger, "bad") > 0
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
    wrapper = study.write_wrapper(tmp_path, "offset", 1e3, 8, servo)
    assert wrapper.read_text().startswith("* offset at f0 = 1000 Hz, Q = 8, generated by")
    figures, _ = study.run_deck(wrapper)
    study.check_condition(figures, 1e3, 8, wrapper.name)
    values = study.read_model()
    vlin = study.linear_range(values)
    hand = 1e3 * vlin * math.atanh(1e-9 / (2 * math.pi * 1e3 * values["c"] * vlin))
    assert figures["offset_v1_mv"] == pytest.approx(-hand, rel=0.01)
